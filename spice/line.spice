* Split signal wire or supply lead between two core pins: a TopMetal2 strip w um wide over the
* Metal1 ground plane, 9.73 um below the strip in the kit's typical stack (sg13g2_typ.itf).
* L per um is that of a thin strip over a plane, 0.2 ln(8h/w + w/4h) pH/um, and C per um
* follows from it in the oxide (TEM, L'C' = eps_r/c^2, eps_r = 4.1): 0.73 pH and 0.062 fF per
* um at 2 um, 0.52 pH and 0.089 fF per um at 6 um. Q = 30, half of the capacitance (the kit's
* cparasitic) at each end, and scale moves L alone.
.subckt line A B GND len=10 w=2 scale=1
.param h=9.73 l_um={0.2p*ln(8*h/w + w/(4*h))} c_um={4.1/(8.988e28*l_um)}
XL A B coil l={scale*l_um*len} q=30
XCa A GND cparasitic c={0.5*c_um*len}
XCb B GND cparasitic c={0.5*c_um*len}
.ends line
