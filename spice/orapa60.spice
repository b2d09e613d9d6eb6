* orapa60: the core with its coils, signal wires and ground returns, as instantiated
.include coil.spice
.include line.spice
.include orapa60_core.spice

* the sparam testbench scales the estimated emitter returns and signal wires
* from half to twice their value, since neither is extracted
.param ret_scale=1 wire_scale=1

.subckt orapa60 RFIN RFOUT VCC IREF GND
Xcore RFIN B1A B1 E1 C1 VCC1 C12B B2 E2 C2 VCC2 C23B B3A B3B E3 C3A C3B OUTM RFOUT VCC IREF GND
+ orapa60_core

* input match: Lb with Cin tunes out the input stage's capacitance at 60 GHz, and Le with
* its 10 pH return gives the input a real part of about wT x 31 pH = 60 ohm
XLb B1A B1 coil l=67p
XLe E1 E1R coil l=21p

* collector feeds: Lc1 resonates the input stage's collector node, Lc2 with C23 lifts the
* output stage's few-ohm input to the driver's load line, and Lc3 with Ls and Csh is the
* whole output match. Lc3 drops about 25 mV of DC at 18 mA
XLc1 VCC1 C1 coil l=136p
XLc2 VCC2 C2 coil l=46p
XLc3 VCC C3 coil l=217p
XLs C3 OUTM coil l=116p

* split signal wires: the lines between split core pins, whose lengths are the pin-to-pin
* distances that layout/orapa60_core.py prints. The output collectors each run half the
* C3A-C3B distance to C3, where Ls and Lc3 attach
.param len_c12=30 len_c23=20 len_c3=16
XLw12 C12B B2 GND line len={len_c12} scale={wire_scale}
XLw3a C23B B3A GND line len={len_c23} scale={wire_scale}
XLw3b C23B B3B GND line len={len_c23} scale={wire_scale}
XLc3a C3A C3 GND line len={len_c3} scale={wire_scale}
XLc3b C3B C3 GND line len={len_c3} scale={wire_scale}

* emitter ground returns, estimated from the drawn ground and vias
XLr1 E1R GND coil l={ret_scale*10p} q=30
XLr2 E2 GND coil l={ret_scale*5p} q=30
XLr3 E3 GND coil l={ret_scale*6p} q=30

.ends orapa60
