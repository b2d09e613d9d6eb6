* orapa60 tile: 5-bit sign-magnitude current DAC for one reference of the phase shifter
* Five bits of magnitude: with ideal linear weights, quantising the 32 states leaves up to
* 1.1 degrees RMS with 5 bits and 2.3 degrees with 4, over the circle's radius. The devices'
* weight grows slower than their current (code 1 gives a tenth of the full-scale response),
* so the first steps are coarse, and the table searched at tt leaves 1.8 degrees and 0.57 dB.
* Every device was sized for a 32 uA LSB and is drawn at twice that width for the phase
* shifter's 68 uA, so its densities, voltages and time constants are those of the sizing runs
* quoted below. Their currents, charges, capacitances and widths are given at the drawn size.

* One gate line: a NOR decodes "bit set and this side chosen", and the line is switched
* between VCC (off) and the bias line VB (on). The pull-up and the pass gate are sized per
* bit, in proportion to the gate capacitance of the units they drive.
.subckt pa_dac_line G VB MB S VCC GND wsw=2u ngsw=1 wup=1u ngup=1 wlog=0.5u

* enable, EN = M and not S
XMnora X MB VCC VCC sg13_lv_pmos w={4*wlog} l=0.13u
XMnorb EN S X VCC sg13_lv_pmos w={4*wlog} l=0.13u
XMnorc EN MB GND GND sg13_lv_nmos w={wlog} l=0.13u
XMnord EN S GND GND sg13_lv_nmos w={wlog} l=0.13u
XMinvp ENB EN VCC VCC sg13_lv_pmos w={2*wlog} l=0.13u
XMinvn ENB EN GND GND sg13_lv_nmos w={wlog} l=0.13u

* off: the line at VCC, so the units' Vsg is zero
XMup G EN VCC VCC sg13_lv_pmos w={wup} l=0.13u ng={ngup}

* On: a transmission gate to VB. VB sits near mid-supply, where neither half conducts well
* alone (an NMOS pass alone tripled the settling at slow_cold), so both are used
XMpassn G EN VB GND sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XMpassp G ENB VB VCC sg13_lv_pmos w={wsw} l=0.13u ng={ngsw}

.ends pa_dac_line


* The master sets VB for the units. The gates switched on dump their charge on VB, so a
* helper holds VB at the master's voltage with about 10 times the master's current. With
* the master alone on VB, the output was still about 9 % short 24 ns after a step from 0 to
* 31 at tt.
.subckt pa_dac VCC IBIAS SIGN M4 M3 M2 M1 M0 OUTP OUTN GND

* Master, diode-connected, sourcing the bias current that the external sink pulls out of
* IBIAS. It is the same device as a unit, so the LSB follows IBIAS, but it sits at Vsd = Vsg
* (0.43 to 0.57 V) while the units sit at VCC less the reference's voltage (0.27 to 0.5 V at
* full scale). With VB's error below, the LSB at 68 uA was 11 % under IBIAS at slow_cold and
* 1.3 % under at tt in the dac testbench; the I and Q DACs share that error, so it moves the
* gain and not the phase
XMm IBIAS IBIAS VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4

* Copy of the master at a quarter of the helper's size, turned around by an NMOS mirror of 1
* to 4 into the helper's sink. Their drains sit at different voltages, and the current error
* between them becomes VB's error against IBIAS, so the PMOS pair has L = 0.5 um and the NMOS
* pair 4 um. The NMOS width puts ND near VB: at the sized density VB stayed within 9 mV of
* IBIAS over the corners and a fourfold range of bias current
XMcopy ND IBIAS VCC VCC sg13_lv_pmos w=80u l=0.5u ng=8
XMnd ND ND GND GND sg13_lv_nmos w=25.2u l=4u ng=2
XMsink VB ND GND GND sg13_lv_nmos w=100.8u l=4u ng=8

* Helper, diode-connected on VB, 620 uA and 7 mS at tt. Its gm sets the recovery from the
* charge of a step (0.64 pC from 31 units' gates at tt), and its sink pulls VB down with
* up to 620 uA while a large step cuts the helper off
XMh VB VB VCC VCC sg13_lv_pmos w=320u l=0.5u ng=32

* VB decoupling, 1.2 pF. It holds VB's jump at a step from 0 to 31 to about 0.14 V (0.23 V
* without it). More only slows the helper's recovery: 1.8 pF in place of none added
* 0.7 ns at slow_cold in a sizing run
XCvb VCC VB cap_cmim w=28.3u l=28.3u

* Input complements. SIGN's inverter drives the five N-side NOR gates, so it is four times the
* magnitude inverters, each of which drives two NOR inputs of a few fF at the least size that
* gives a PMOS twice the NMOS
XMsignp SIGNB SIGN VCC VCC sg13_lv_pmos w=4u l=0.13u
XMsignn SIGNB SIGN GND GND sg13_lv_nmos w=2u l=0.13u
XMm4p M4B M4 VCC VCC sg13_lv_pmos w=1u l=0.13u
XMm4n M4B M4 GND GND sg13_lv_nmos w=0.5u l=0.13u
XMm3p M3B M3 VCC VCC sg13_lv_pmos w=1u l=0.13u
XMm3n M3B M3 GND GND sg13_lv_nmos w=0.5u l=0.13u
XMm2p M2B M2 VCC VCC sg13_lv_pmos w=1u l=0.13u
XMm2n M2B M2 GND GND sg13_lv_nmos w=0.5u l=0.13u
XMm1p M1B M1 VCC VCC sg13_lv_pmos w=1u l=0.13u
XMm1n M1B M1 GND GND sg13_lv_nmos w=0.5u l=0.13u
XMm0p M0B M0 VCC VCC sg13_lv_pmos w=1u l=0.13u
XMm0n M0B M0 GND GND sg13_lv_nmos w=0.5u l=0.13u

* Gate lines, P side on SIGN = 0 and N side on SIGN = 1. Pass gates of 4 um per unit as drawn:
* in a sizing run of the half-width DAC at slow_cold, 0 to 31 settled in 9.1 ns with 1 um per
* unit, 6.8 ns with 2 um and 6.4 ns with 4 um. The pull-up is half the pass width, and the NOR gate and inverter
* grow with the pass gate they drive
XLP4 GP4 VB M4B SIGN VCC GND pa_dac_line wsw=64u ngsw=8 wup=32u ngup=4 wlog=4u
XLP3 GP3 VB M3B SIGN VCC GND pa_dac_line wsw=32u ngsw=4 wup=16u ngup=2 wlog=2u
XLP2 GP2 VB M2B SIGN VCC GND pa_dac_line wsw=16u ngsw=2 wup=8u ngup=2 wlog=1u
XLP1 GP1 VB M1B SIGN VCC GND pa_dac_line wsw=8u ngsw=2 wup=4u ngup=2 wlog=1u
XLP0 GP0 VB M0B SIGN VCC GND pa_dac_line wsw=4u ngsw=2 wup=2u ngup=2 wlog=1u
XLN4 GN4 VB M4B SIGNB VCC GND pa_dac_line wsw=64u ngsw=8 wup=32u ngup=4 wlog=4u
XLN3 GN3 VB M3B SIGNB VCC GND pa_dac_line wsw=32u ngsw=4 wup=16u ngup=2 wlog=2u
XLN2 GN2 VB M2B SIGNB VCC GND pa_dac_line wsw=16u ngsw=2 wup=8u ngup=2 wlog=1u
XLN1 GN1 VB M1B SIGNB VCC GND pa_dac_line wsw=8u ngsw=2 wup=4u ngup=2 wlog=1u
XLN0 GN0 VB M0B SIGNB VCC GND pa_dac_line wsw=4u ngsw=2 wup=2u ngup=2 wlog=1u

* Units, one instance each so that each draws its own mismatch. W/L = 80 holds 68 uA in
* moderate inversion (Vsd,sat 0.15 V at slow_cold), so they stay saturated with 0.19 V
* across them. L = 0.3 um rather than longer, because the gate charge they dump on VB sets
* the settling (42 fF each at tt). With L = 0.5 um, 0 to 31 took 15.7 ns at slow_cold in a
* sizing run. Over the 20 mismatch samples at tt the worst DNL is 0.13 LSB (dac_dnl testbench)
XUP4a OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4b OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4c OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4d OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4e OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4f OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4g OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4h OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4i OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4j OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4k OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4l OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4m OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4n OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4o OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP4p OUTP GP4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3a OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3b OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3c OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3d OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3e OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3f OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3g OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP3h OUTP GP3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP2a OUTP GP2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP2b OUTP GP2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP2c OUTP GP2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP2d OUTP GP2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP1a OUTP GP1 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP1b OUTP GP1 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUP0a OUTP GP0 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4

XUN4a OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4b OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4c OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4d OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4e OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4f OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4g OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4h OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4i OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4j OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4k OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4l OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4m OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4n OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4o OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN4p OUTN GN4 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3a OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3b OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3c OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3d OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3e OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3f OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3g OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN3h OUTN GN3 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN2a OUTN GN2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN2b OUTN GN2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN2c OUTN GN2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN2d OUTN GN2 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN1a OUTN GN1 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN1b OUTN GN1 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4
XUN0a OUTN GN0 VCC VCC sg13_lv_pmos w=24u l=0.3u ng=4

.ends pa_dac
