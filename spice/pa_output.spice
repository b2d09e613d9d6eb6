* orapa60 output stage: common emitter sized from its load line, 18 mA
.subckt pa_output C23T C23B B3A B3B E3 C3A C3B OUTM RFOUT VBUS GND

* interstage DC block, series arm of the driver-to-output match (131 fF, drawn as a strip)
XC23 C23T C23B cap_cmim w=10.98u l=7.88u

* one bias feed per device, 4.5 kohm / 9 emitters; the DC base resistance must stay
* under 1 kohm, or avalanche at the 2.2 V collector peak reverses the base current
XRb3a VBUS B3A GND rppd w=0.5u l=0.70u
XRb3b VBUS B3B GND rppd w=0.5u l=0.70u

* 18 emitters at 1 mA: 18 mA x 0.86 V swing puts the optimum load near 48 ohm. One Nx = 9
* device on its own 96 ohm load line compresses at 6.3 dBm, Psat 8.3 dBm, at tt (sizing
* tables). Two separate devices, so each draws its own mismatch and has its own thermal node
XQ3a C3A B3A E3 GND npn13G2 Nx=9
XQ3b C3B B3B E3 GND npn13G2 Nx=9

* output match: with Ls, this shunt capacitor (32 fF) sets the collectors' load at
* 60 GHz; a larger one lowers it and the 1 dB point with it. It returns to the ground
* plane through a via stack right under its plate
XCsh OUTM GND cap_cmim w=4.6u l=4.6u

* DC block (1000 fF, 2.7 ohm at 60 GHz)
XCblk OUTM RFOUT cap_cmim w=25.77u l=25.77u

.ends pa_output
