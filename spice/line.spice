* Split signal wire between two core pins: a TopMetal2 line over the Metal1 ground, taken as
* 0.4 pH and 0.12 fF per um (about 55 ohm in oxide), with Q = 30 and half of its
* capacitance (the kit's cparasitic) at each end. scale moves the inductance alone.
.subckt line A B GND len=10 scale=1
XL A B coil l={scale*0.4p*len} q=30
XCa A GND cparasitic c={0.06f*len}
XCb B GND cparasitic c={0.06f*len}
.ends line
