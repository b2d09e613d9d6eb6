orapa60 compression: eight-level transient sweep at 60 GHz for OP1dB, Psat and PAE
.include spice/orapa60.spice
.include benches/fixture.spice

.control
set expected = 6.5
set voutx = "v(rfout)"
set istagex = "i(l.xdut.xoutput.xlc3.lmain)"
.endc
.include benches/sweep.spice
.end
