orapa60 stage_driver: the driver stage between its real neighbours, eight levels at 60 GHz
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = -4
set vinx = "v(xdut.c1)"
set voutx = "v(xdut.c2)"
set istagex = "i(l.xdut.xlc2.lmain)"
.endc
.include benches/sweep.spice
.end
