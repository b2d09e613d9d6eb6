orapa60 standby: VCC's current with EN low and the IREF source running, then with the source stopped (power-down)
.include spice/orapa60.spice
.include benches/pmos_source.spice

* orapa60's own supply through the package and board line; the IREF source has a supply of
* its own, so that i(vdd) is orapa60's VCC alone
Vdd vdd 0 {vdd}
Lsup vdd vline 50p
Rsup vline vcc 0.5
Vsup vsup 0 {vdd}

* undriven between its 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

* On at first; EN falls at 1 ns (100 ps edge through 50 ohm), and the user stops the IREF
* source at 1 us (RUN low: its reference branch off and its gate pulled to its supply).
* Standby is measured over the 200 ns before the stop, power-down over the last 1 us.
.param t_en=1n t_stop=1u t_end=6u edge=100p
Ven enx 0 PWL(0 {vdd} {t_en} {vdd} {t_en+edge} 0)
Ren enx en 50
Vrun run 0 PWL(0 {vdd} {t_stop} {vdd} {t_stop+edge} 0)
Xsrc vsup srcout 0 run pmos_source
Vpin srcout iref 0
Xdut rfin rfout vcc iref en 0 orapa60

.save i(vdd) v(vdd) i(vpin) v(iref) v(en) v(run) i(vsup)
.save i(l.xdut.xinput.xlc1.lmain) i(l.xdut.xdriver.xlc2.lmain) i(l.xdut.xoutput.xlc3.lmain)

.control
* only means are taken, over hundreds of nanoseconds, so steps up to 2 ns are fine
tran 1n 6u 0 2n
let ivcc = -i(vdd)
let isource = i(vpin)
let isupply = -i(vsup)
let viref = v(iref)
let ven = v(en)
let vrun = v(run)
let ic1 = i(l.xdut.xinput.xlc1.lmain)
let ic2 = i(l.xdut.xdriver.xlc2.lmain)
let ic3 = i(l.xdut.xoutput.xlc3.lmain)
write standby.raw ivcc isource isupply viref ven vrun ic1 ic2 ic3
.endc
.end
