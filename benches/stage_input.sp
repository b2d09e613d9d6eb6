orapa60 stage_input: the input stage between its real neighbours, eight levels at 60 GHz
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = 7
set vinx = "v(src)"
set voutx = "v(xdut.c1)"
set istagex = "i(l.xdut.xlc1.lmain)"
.endc
.include benches/sweep.spice
.end
