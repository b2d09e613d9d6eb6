* pa_dac into stand-ins of its references, with its inputs: the fixture that the dac and
* dac_dnl testbenches share
.param ibias=68u force=0 vforce=0.82 dwell=15n edge=50p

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
