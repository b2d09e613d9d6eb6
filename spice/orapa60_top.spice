* orapa60 top level: the off-core coils, lines and emitter returns, by stage, around the
* drawn core. The core itself comes from orapa60_core.spice or its extraction
.include coil.spice
.include line.spice

* the sparam testbench scales the estimated emitter returns and signal wires
* from half to twice their value, since neither is extracted
.param ret_scale=1 wire_scale=1

* split signal wires and leads, with the lengths of the paths that layout/orapa60_core.py
* prints and writes beside the GDS (tests/gds_lines.py walks them). Each output collector runs
* 1 um above the top edge and then half the C3A-C3B distance to C3, where Ls and Lc3 attach.
* The C2-C23T line is three pieces of their own width: up from C2 over the driver's bar, a run
* whose centre is 9 um above the edge, and down onto C23T over the C3A line. Each supply lead
* runs from its pin on the decoupling plate up to the top edge, where its feed coil attaches
.param len_c12=31.8 len_c2_rise=10.6 len_c2_run=52.2 len_c2_drop=10.3 len_c23=4.0 len_c3=24.1
.param lead_c1=1.6 lead_c2=1.6 lead_outm=2.9 lead_vcc1=21.5 lead_vcc2=64.9 lead_vcc=20.5

* drawn widths of the same paths (w_lead for the C1, C2 and OUTM leads)
.param w_c12=6 w_c2_rise=20 w_c2_run=10 w_c2_drop=5 w_c23=2 w_c3=2
.param w_lead=2 w_vcc1=2.2 w_vcc2=2.99 w_vcc=8

* emitter ground returns, as the layout script prints them: each device's TopMetal1 strap down
* to its stage's pad, then the column under the pad, 4.93 um from TopMetal1 down to the Metal1
* plane, where integration stitches full via arrays. L is the partial self-inductance of the
* strap and of the column as straight bars (the two straps of a pair in parallel, with their
* mutual inductance), R the strap's and the stitch's vias at the kit's typical figures
.param ret_l1=2.24 ret_l2=1.12 ret_l3=1.01 ret_r1=0.527 ret_r2=0.184 ret_r3=0.168

* the reference's emitter strap and its Via1 stitch to the plane
.param ret_r0=0.991

* the C2-C23T leg down onto C23T passes over the C3A-C3 line near the top edge, 5 x 2 um of
* overlap: 6 fF, the upper end for two 10 um lines crossing on TopMetal1 and TopMetal2 (1.3 fF
* of plate across 2.8 um of oxide, plus the fringe of four edges)
.param cross_c3=6f

* the VCC1 and VCC2 leads pass over the C12 top plate and the C1 bridge (TopMetal1) near the
* top edge: 0.5 and 0.6 fF, the plate of 2.2 x 5.0 and 3.0 x 5.0 um across 2.8 um of oxide
* (0.15 and 0.20 fF) with the fringe of the lead's edges about as much again, rounded up
.param cross_vcc1=0.5f cross_vcc2=0.6f

* coils; each feed coil is its tuned total (71.1, 188.6 and 105.0 pH) less its supply lead as
* line.spice takes it from the drawn width (15.3, 42.3 and 9.4 pH), so the coil and lead
* together keep the inductance that was tuned to the decoupling
.param l_b=112.6p l_e=16.9p l_c1=55.7p l_c2=146.2p l_c3=95.5p l_s=68p

* Every coil and the signal capacitors were tuned on the extracted core over the five
* corners, the four passive-against-transistor crossings and each feed decoupling halved at
* fast_cold, with the returns and lines at half and twice their estimate, and with S21 at
* its peak held within 6 dB of S21 at 60 GHz. With the drawn returns, Le was set for the same
* 19.1 pH and Lc3 and Ls were tuned again over the five corners with the same variants; the
* crossing runs then met every bound row. Each feed pin sits on its collector bar, and the
* coil reaches it over a lead from the core's top edge. When the lines took their inductance
* from the drawn width, Ls went from 62 to 68 pH: the C2-C23T line at twice its estimate
* resonates with C23 near 51 GHz and had taken S22 at fast_cold to -6.97 dB. The crossing
* runs have not been repeated since.

.subckt input_network B1A B1 E1 C1 VCC1 GND

* input match: Lb with Cin tunes out the input stage's capacitance at 60 GHz, and Le with
* its return (19.1 pH in all) gives the input a real part of about wT x 19.1 pH = 37 ohm
XLb B1A B1 coil l={l_b}
XLe E1 E1R coil l={l_e}

* Lc1 resonates the input stage's collector node; its cold end reaches the decoupling over
* the VCC1 lead
XLd1 C1 C1F GND line len={lead_c1} w={w_lead} scale={wire_scale}
XLc1 VCC1F C1F coil l={l_c1}
XLv1 VCC1 VCC1F GND line len={lead_vcc1} w={w_vcc1} scale={wire_scale}
Cxv1 C1 VCC1F {cross_vcc1}

XLr1 E1R E1G coil l={ret_scale*ret_l1*1p} q=30
Rr1 E1G GND {ret_r1}

.ends input_network

.subckt driver_network C1 E2 C2 VCC2 GND

* Lc2 with C23 matches the output stage's few-ohm input to the driver, which then sees
* about 6 ohm (real part at slow_hot, worked from the output block's input impedance that
* the model testbench prints)
XLd2 C2 C2F GND line len={lead_c2} w={w_lead} scale={wire_scale}
XLc2 VCC2F C2F coil l={l_c2}
XLv2 VCC2 VCC2F GND line len={lead_vcc2} w={w_vcc2} scale={wire_scale}
Cxv2 C1 VCC2F {cross_vcc2}

XLr2 E2 E2G coil l={ret_scale*ret_l2*1p} q=30
Rr2 E2G GND {ret_r2}

.ends driver_network

.subckt output_network C23T C23B B3A B3B E3 C3A C3B OUTM VCC VCCD GND

* base lines from C23
XLw3a C23B B3A GND line len={len_c23} w={w_c23} scale={wire_scale}
XLw3b C23B B3B GND line len={len_c23} w={w_c23} scale={wire_scale}

* Lc3 with Ls and Csh is the whole output match. Ls (68 pH) holds S22 under -7 dB with the
* C2 line crossing the C3A line and every line at twice its estimate. Lc3 drops about 12 mV of
* DC at 18 mA
XLc3a C3A C3AX GND line len={len_c3/2} w={w_c3} scale={wire_scale}
XLc3x C3AX C3 GND line len={len_c3/2} w={w_c3} scale={wire_scale}
Cx3 C23T C3AX {cross_c3}
XLc3b C3B C3 GND line len={len_c3} w={w_c3} scale={wire_scale}
XLc3 VCC C3 coil l={l_c3}
* the supply enters at the top edge, where Lc3 attaches, and reaches the core's VCC pin on
* Cd3 over the VCC lead
XLv3 VCCD VCC GND line len={lead_vcc} w={w_vcc} scale={wire_scale}
XLs C3 OUTMF coil l={l_s}
XLd3 OUTMF OUTM GND line len={lead_outm} w={w_lead} scale={wire_scale}

XLr3 E3 E3G coil l={ret_scale*ret_l3*1p} q=30
Rr3 E3G GND {ret_r3}

.ends output_network

.subckt bias_network EREF GND
Rr0 EREF GND {ret_r0}
.ends bias_network

* driver output line, which the block testbenches cut out of the amplifier
.subckt driver_line C2 C23T GND
XLr C2 C2R GND line len={len_c2_rise} w={w_c2_rise} scale={wire_scale}
XLh C2R C23R GND line len={len_c2_run} w={w_c2_run} scale={wire_scale}
XLd C23R C23T GND line len={len_c2_drop} w={w_c2_drop} scale={wire_scale}
.ends driver_line

.subckt orapa60 RFIN RFOUT VCC IREF EN GND
Xcore RFIN B1A B1 E1 C1 VCC1 C12B B2 E2 C2 VCC2 C23T C23B B3A B3B E3 C3A C3B OUTM RFOUT VCCD IREF
+ EREF EN GND orapa60_core
Xinput B1A B1 E1 C1 VCC1 GND input_network
Xdriver C1 E2 C2 VCC2 GND driver_network
Xoutput C23T C23B B3A B3B E3 C3A C3B OUTM VCC VCCD GND output_network
Xbias EREF GND bias_network

* interstage lines, where the block testbenches cut the amplifier
XLw12 C12B B2 GND line len={len_c12} w={w_c12} scale={wire_scale}
XLw2 C2 C23T GND driver_line

.ends orapa60
