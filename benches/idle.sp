orapa60 idle: undriven, after a supply step from 0.95 vdd, for DC power and self-oscillation
.include spice/orapa60.spice
.include benches/undriven.spice
Iref vdd iref 1m

* stage currents from their feed coils, because the extracted core renames the two
* driver devices
.save v(rfout) v(vdd) i(vdd) v(iref)
.save i(l.xdut.xinput.xlc1.lmain) i(l.xdut.xdriver.xlc2.lmain) i(l.xdut.xoutput.xlc3.lmain)

.control
tran 0.4p 3.2n 0 0.4p
let vout = v(rfout)
let isup = -i(vdd)
let vdd = v(vdd)
let ic1 = i(l.xdut.xinput.xlc1.lmain)
let ic2 = i(l.xdut.xdriver.xlc2.lmain)
let ic3 = i(l.xdut.xoutput.xlc3.lmain)
let viref = v(iref)
write idle.raw vout isup vdd ic1 ic2 ic3 viref
.endc
.end
