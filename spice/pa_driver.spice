* orapa60 driver: common emitter, 18 mA
.subckt pa_driver C1 C12B B2 E2 C2 VBUS GND

* interstage DC block, series arm of the input-to-driver match (129 fF, drawn as a strip)
XC12 C1 C12B cap_cmim w=15.33u l=5.52u

* series base resistance, 4.7 ohm for the pair, keeps the driver stable over the
* emitter-return range. One half a device, so each base has its own feed
XRs2a B2 BQ2A GND rppd w=21.20u l=0.5u
XRs2b B2 BQ2B GND rppd w=21.20u l=0.5u

* bias feeds, 4.5 kohm / 9 emitters each
XRb2a VBUS BQ2A GND rppd w=0.5u l=0.70u
XRb2b VBUS BQ2B GND rppd w=0.5u l=0.70u

* two devices of 9 emitters at 1 mA each, as in the output stage. The driver drives the
* output stage's few-ohm input, so its output power is set by its current: at 12 mA its
* block testbench compressed from -3 dBm delivered, which put it at its class-A limit at
* the amplifier's 1 dB point
XQ2a C2 BQ2A E2 GND npn13G2 Nx=9
XQ2b C2 BQ2B E2 GND npn13G2 Nx=9

.ends pa_driver
