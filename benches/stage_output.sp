orapa60 stage_output: the output stage between its real neighbours, eight levels at 60 GHz
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = 8.5
set vinx = "v(xdut.c2)"
set voutx = "v(rfout)"
set istagex = "i(l.xdut.xlc3.lmain)"
.endc
.include benches/sweep.spice
.end
