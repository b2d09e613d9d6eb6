* orapa60 input stage: degenerated common emitter, 6 mA
.subckt pa_input RFIN B1A B1 E1 C1 VBUS GND

* DC block, also the series arm of the input match (684 fF)
XCin RFIN B1A cap_cmim w=21.3u l=21.3u

* stabilizing series base resistor (16 ohm)
XRst B1 BQ1 GND rppd w=12.40u l=0.5u

* bias feed: N x Rb = 4.5 kohm like every stage, so the reference copies its drop
XRb1 VBUS BQ1 GND rppd w=0.5u l=1.19u

* 6 emitters at 1 mA each: fT 307 GHz and MSG 13.6 dB at 60 GHz at tt, fT 233 GHz at
* slow_hot (sizing tables), against 248 GHz and 12.1 dB at 0.5 mA per emitter
XQ1 C1 BQ1 E1 GND npn13G2 Nx=6

.ends pa_input
