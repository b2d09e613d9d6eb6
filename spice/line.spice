* Split signal wire between two core pins: a 10 um TopMetal2 line about 14 um over the
* Metal1 ground, taken as 0.5 pH and 0.1 fF per um (about 70 ohm in oxide), with Q = 30
* and half of its capacitance (the kit's cparasitic) at each end. scale moves L alone.
.subckt line A B GND len=10 scale=1
XL A B coil l={scale*0.5p*len} q=30
XCa A GND cparasitic c={0.05f*len}
XCb B GND cparasitic c={0.05f*len}
.ends line
