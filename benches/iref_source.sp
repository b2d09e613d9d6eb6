orapa60 iref_source: undriven, IREF from the ideal 1 mA source and then from a PMOS mirror on VCC
.include spice/orapa60.spice
.include benches/pmos_source.spice

.include benches/undriven.spice
.param use_pmos=0

* reference sources, one driving the pin in each run
Iideal vdd feed {1m*(1-use_pmos)}
Xpmos vcc pmos_out 0 vcc pmos_source
Vpin feed iref 0

* The mirror stays biased in the ideal run and its output is parked behind 1 Tohm, so both
* runs draw the same reference current from VCC. Vrun records which run a plot holds.
Rselect pmos_out feed {use_pmos ? 1m : 1T}
Vrun run 0 {use_pmos}

.save v(iref) i(vpin) v(run)
.save i(l.xdut.xinput.xlc1.lmain) i(l.xdut.xdriver.xlc2.lmain) i(l.xdut.xoutput.xlc3.lmain)
.save @n.xpmos.xmout.nsg13_lv_pmos[vds] @n.xpmos.xmout.nsg13_lv_pmos[vdss]

.control
* The supply step pulls the mirror's gate off its bias, and 90 pF of gate against the
* input device's 1.9 mS settle it with a time constant near 50 ns (at slow_cold the source
* is 3.6 % high at 3 ns). We run 400 ns, and a 50 ps step is fine because only means are
* taken here.
tran 10p 400n 0 50p
let ic1 = i(l.xdut.xinput.xlc1.lmain)
let ic2 = i(l.xdut.xdriver.xlc2.lmain)
let ic3 = i(l.xdut.xoutput.xlc3.lmain)
let viref = v(iref)
let isource = i(vpin)
let run = v(run)
write iref_ideal.raw ic1 ic2 ic3 viref isource run

alterparam use_pmos=1
reset
tran 10p 400n 0 50p
let ic1 = i(l.xdut.xinput.xlc1.lmain)
let ic2 = i(l.xdut.xdriver.xlc2.lmain)
let ic3 = i(l.xdut.xoutput.xlc3.lmain)
let viref = v(iref)
let isource = i(vpin)
let run = v(run)
let vsd = @n.xpmos.xmout.nsg13_lv_pmos[vds]
let vsdsat = @n.xpmos.xmout.nsg13_lv_pmos[vdss]
write iref_pmos.raw ic1 ic2 ic3 viref isource run vsd vsdsat
.endc
.end
