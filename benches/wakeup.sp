orapa60 wakeup: a 60 GHz tone through an EN rise and fall, IREF from the bench's PMOS mirror
.include spice/orapa60.spice
.include benches/pmos_source.spice

Vdd vdd 0 {vdd}
Lsup vdd vline 50p
Rsup vline vcc 0.5
Vsup vsup 0 {vdd}

* input tone, its envelope ramped from t_tone, and the antenna port
.param pin_dbm=-30 f0=60e9 ramp=100p t_tone=0
.param vs_amp={2*sqrt(2*50*1e-3*pwr(10, pin_dbm/10))}
Bsrc src 0 V = {vs_amp}*sin(2*pi*f0*time)*min(max(time - t_tone, 0)/ramp, 1)
Rsrc src rfin 50
Rload rfout 0 50

* EN from a 50 ohm driver with 100 ps edges; with powerdown = 1 the IREF source starts at the
* EN rise instead of running throughout
.param t_rise=0.3n t_fall=20n edge=100p powerdown=0
Ven enx 0 PWL(0 0 {t_rise} 0 {t_rise+edge} {vdd} {t_fall} {vdd} {t_fall+edge} 0)
Ren enx en 50
Vrun run 0 PWL(0 {vdd*(1-powerdown)} {t_rise} {vdd*(1-powerdown)} {t_rise+edge} {vdd})
Xsrc vsup srcout 0 run pmos_source
Vpin srcout iref 0
Xdut rfin rfout vcc iref en 0 orapa60

* From t_fine on, a breakpoint every 1/42 period holds the step, so that a run can go
* through a slow start with long steps before its tone begins
.param t_fine=1
Vfine fine 0 PWL(0 0 {1/(42*f0)} 0) r=0 td={t_fine}
Rfine fine 0 1k

.control
* the bench sets tstep, tmax, tstop and the output devices' base and collector currents
* (ib1x, ib2x, iq1x, iq2x), whose names differ between the schematic and the extraction.
* The reset takes the bench's alterparam, and comes first because it drops the save list
reset
save v(src) v(rfout) v(en) v(vdd) i(vdd) i(vpin) v(iref)
save i(l.xdut.xinput.xlc1.lmain) i(l.xdut.xdriver.xlc2.lmain) i(l.xdut.xoutput.xlc3.lmain)
save v(xdut.c3a) v(xdut.c3b) $ib1x $ib2x $iq1x $iq2x
tran $tstep $tstop 0 $tmax
let vsrc = v(src)
let vout = v(rfout)
let ven = v(en)
let isup = -i(vdd)
let vdd = v(vdd)
let isource = i(vpin)
let viref = v(iref)
let ic1 = i(l.xdut.xinput.xlc1.lmain)
let ic2 = i(l.xdut.xdriver.xlc2.lmain)
let ic3 = i(l.xdut.xoutput.xlc3.lmain)
let vc1 = v(xdut.c3a)
let vc2 = v(xdut.c3b)
let ib1 = $ib1x
let ib2 = $ib2x
let iq1 = $iq1x
let iq2 = $iq2x
write wakeup.raw vsrc vout ven isup vdd isource viref ic1 ic2 ic3 vc1 vc2 ib1 ib2 iq1 iq2
.endc
.end
