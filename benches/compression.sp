orapa60 compression: eight-level transient sweep at 60 GHz for OP1dB, Psat and PAE
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = 7
set vinx = "v(src)"
set voutx = "v(rfout)"
set istagex = "@q.xdut.xcore.xout.xq3a.qnpn13g2[ic]+@q.xdut.xcore.xout.xq3b.qnpn13g2[ic]"
.endc
.include benches/sweep.spice
.end
