orapa60 dac: the phase shifter's current DAC into stand-ins of its references, over its codes, with its outputs held, and through code steps
.param ibias=68u force=0 vforce=0.82 dwell=25n edge=50p

* stand-in of one reference of the phase shifter: four npn13G2 diode-connected through
* 2 kohm (2.0 kohm at tt), and 0.2 pF
.subckt dac_reference OUT GND
XQ1 OUT BR GND GND npn13G2 Nx=1
XQ2 OUT BR GND GND npn13G2 Nx=1
XQ3 OUT BR GND GND npn13G2 Nx=1
XQ4 OUT BR GND GND npn13G2 Nx=1
XRb OUT BR GND rppd w=0.5u l=3.66u
XC OUT GND cap_cmim w=11.55u l=11.55u
.ends dac_reference

Vdd vdd 0 {vdd}
Vsup vdd vcc 0
Vib ibias ibsink 0
Ib ibsink 0 {ibias}

* outputs into their references, or held at vforce (force = 1)
Vp outp lp 0
Vn outn ln 0
Rpl lp lpref {force ? 1T : 1m}
Rnl ln lnref {force ? 1T : 1m}
Rpf lp held {force ? 1m : 1T}
Rnf ln held {force ? 1m : 1T}
Vf held 0 {vforce}
Xrefp lpref 0 dac_reference
Xrefn lnref 0 dac_reference

* Inputs. A DC sweep steps vcode through sign (bit 5) and magnitude, and the transient
* drives the PWL sources below with vcode at 0
Vcode code 0 0
Bsign sign 0 V = v(tsign) + {vdd}*floor(v(code)/32 + 0.01)
Bm4 m4 0 V = v(tm4) + {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
Bm3 m3 0 V = v(tlow) + {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
Bm2 m2 0 V = v(tlow) + {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
Bm1 m1 0 V = v(tlow) + {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
Bm0 m0 0 V = v(tlow) + {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))

* Code steps, one every dwell: +0, +15, +16, +15, +0, +31, -31, +31, +0, -31, -15, -16.
* M3 to M0 move together, because every code here is 0, 15, 16 or 31
Vtsign tsign 0 PWL(0 0 {6*dwell} 0 {6*dwell+edge} {vdd} {7*dwell} {vdd} {7*dwell+edge} 0
+ {9*dwell} 0 {9*dwell+edge} {vdd})
Vtm4 tm4 0 PWL(0 0 {2*dwell} 0 {2*dwell+edge} {vdd} {3*dwell} {vdd} {3*dwell+edge} 0
+ {5*dwell} 0 {5*dwell+edge} {vdd} {8*dwell} {vdd} {8*dwell+edge} 0
+ {9*dwell} 0 {9*dwell+edge} {vdd} {10*dwell} {vdd} {10*dwell+edge} 0
+ {11*dwell} 0 {11*dwell+edge} {vdd})
Vtlow tlow 0 PWL(0 0 {1*dwell} 0 {1*dwell+edge} {vdd} {2*dwell} {vdd} {2*dwell+edge} 0
+ {3*dwell} 0 {3*dwell+edge} {vdd} {4*dwell} {vdd} {4*dwell+edge} 0
+ {5*dwell} 0 {5*dwell+edge} {vdd} {8*dwell} {vdd} {8*dwell+edge} 0
+ {9*dwell} 0 {9*dwell+edge} {vdd} {11*dwell} {vdd} {11*dwell+edge} 0)

Xdut vcc ibias sign m4 m3 m2 m1 m0 outp outn 0 pa_dac

* The off output and the NOR gates' inner nodes hang on leakage alone. Without rshunt a
* third of the DC codes fell back on gmin stepping at slow_cold, which doubled the run
* time, and 1 Tohm moved the off current there by under 1 %
.options method=gear rshunt=1e12
.save v(code) v(vdd) v(sign) v(m4) v(m3) v(m2) v(m1) v(m0) v(held)
.save i(vp) i(vn) i(vsup) i(vib) v(xdut.vb) v(ibias)

.control
* every code at the least, nominal and largest bias current. The DAC has no loop but its
* diodes, so DC sweeps are fine here
alterparam ibias = 34u
reset
dc vcode 0 63 1
let ip = i(vp)
let in = i(vn)
let isupply = i(vsup)
let iset = i(vib)
write dac_dc34.raw code ip in isupply iset

alterparam ibias = 136u
reset
dc vcode 0 63 1
let ip = i(vp)
let in = i(vn)
let isupply = i(vsup)
let iset = i(vib)
write dac_dc136.raw code ip in isupply iset

alterparam ibias = 68u
reset
dc vcode 0 63 1
let ip = i(vp)
let in = i(vn)
let isupply = i(vsup)
let iset = i(vib)
write dac_dc68.raw code ip in isupply iset

* code 31 at each sign with both outputs held at 0.82 and 0.95 V
alterparam force = 1
reset
dc vf 0.82 0.95 0.13 vcode 31 63 32
let ip = i(vp)
let in = i(vn)
let vheld = v(held)
let iset = i(vib)
write dac_force.raw code vheld ip in iset

alterparam force = 0
reset
* 12 dwells of 25 ns
tran 10p 300n 0 200p
let ip = i(vp)
let in = i(vn)
let vsign = v(sign)
let vm4 = v(m4)
let vm3 = v(m3)
let vm2 = v(m2)
let vm1 = v(m1)
let vm0 = v(m0)
let vsupply = v(vdd)
let vb = v(xdut.vb)
let iset = i(vib)
write dac_tran.raw ip in vsign vm4 vm3 vm2 vm1 vm0 vsupply vb iset
.endc
.end
