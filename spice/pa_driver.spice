* orapa60 driver: common emitter, 18 mA
.subckt pa_driver C1 C12B B2 E2 C2 VBUS GND

* interstage DC block, series arm of the input-to-driver match (129 fF, drawn as a strip)
XC12 C1 C12B cap_cmim w=15.33u l=5.52u

* series base resistor (4.7 ohm), keeps the driver stable over the emitter-return range
XRs2 B2 BQ2 GND rppd w=42.40u l=0.5u

* bias feeds, 4.5 kohm / 9 emitters each
XRb2a VBUS BQ2 GND rppd w=0.5u l=0.70u
XRb2b VBUS BQ2 GND rppd w=0.5u l=0.70u

* two devices of 9 emitters at 1 mA each, as in the output stage. The driver drives the
* output stage's few-ohm input, so its output power is set by its current: at 12 mA its
* block testbench compressed from -3 dBm delivered, which put it at its class-A limit at
* the amplifier's 1 dB point
XQ2a C2 BQ2 E2 GND npn13G2 Nx=9
XQ2b C2 BQ2 E2 GND npn13G2 Nx=9

.ends pa_driver
