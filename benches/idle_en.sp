orapa60 idle_en: undriven, through an EN rise from standby, for self-oscillation once the edge has settled
.include spice/orapa60.spice
.include benches/pmos_source.spice

Vdd vdd 0 {vdd}
Lsup vdd vline 50p
Rsup vline vcc 0.5
Vsup vsup 0 {vdd}
Rsrc rfin 0 50
Rload rfout 0 50

* EN rises at 0.5 ns from a 50 ohm driver, IREF from the bench's PMOS mirror. The edge's own
* bias step reaches RFOUT for up to 2 ns, so the post reads the last 2 ns, from 6 ns after it
Ven enx 0 PWL(0 0 0.5n 0 0.6n {vdd})
Ren enx en 50
Xsrc vsup srcout 0 vsup pmos_source
Vpin srcout iref 0
Xdut rfin rfout vcc iref en 0 orapa60

.save v(rfout) v(vdd) i(vdd) v(iref)
.save i(l.xdut.xinput.xlc1.lmain) i(l.xdut.xdriver.xlc2.lmain) i(l.xdut.xoutput.xlc3.lmain)

.control
tran 0.4p 8.6n 0 0.4p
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
