* orapa60 driver: common emitter, 12 mA
.subckt pa_driver C1 C12B B2 E2 C2 VBUS GND

* interstage DC block, series arm of the input-to-driver match (100 fF, drawn as a strip)
XC12 C1 C12B cap_cmim w=11.89u l=5.52u

* series base resistor (4.7 ohm), keeps the driver stable over the emitter-return range
XRs2 B2 BQ2 GND rppd w=42.40u l=0.5u

* bias feeds, 4.5 kohm / 6 emitters each
XRb2a VBUS BQ2 GND rppd w=0.5u l=1.19u
XRb2b VBUS BQ2 GND rppd w=0.5u l=1.19u

* two devices of 6 emitters at 1 mA each (MSG 13.6 dB at 60 GHz at tt, sizing tables);
* 12 mA gives the driver the current to swing its low load under drive
XQ2a C2 BQ2 E2 GND npn13G2 Nx=6
XQ2b C2 BQ2 E2 GND npn13G2 Nx=6

.ends pa_driver
