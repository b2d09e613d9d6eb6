orapa60 stage_driver: the driver stage between its real neighbours, eight levels at 60 GHz
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = 4.5
set vinx = "v(xdut.c1)"
set voutx = "v(xdut.c2)"
set istagex = "@q.xdut.xcore.xdrv.xq2a.qnpn13g2[ic]+@q.xdut.xcore.xdrv.xq2b.qnpn13g2[ic]"
.endc
.include benches/sweep.spice
.end
