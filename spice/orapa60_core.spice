* orapa60 core: the drawn part of the amplifier (stages, bias, capacitors); its wire
* capacitance comes from the extracted layout
.include pa_input.spice
.include pa_driver.spice
.include pa_output.spice
.include pa_bias.spice
.include pa_switch.spice

.subckt orapa60_core RFIN B1A B1 E1 C1 VCC1 C12B B2 E2 C2 VCC2 C23T C23B B3A B3B E3 C3A C3B
+ OUTM RFOUT VCC IREF EREF EN GND

* blocks; the reference's collector is IREF, and the switch joins it to the stages' FEED
Xin RFIN B1A B1 E1 C1 FEED GND pa_input
Xdrv C1 C12B B2 E2 C2 FEED GND pa_driver
Xout C23T C23B B3A B3B E3 C3A C3B OUTM RFOUT FEED GND pa_output
Xbias IREF REP FEED EREF VCC VCC1 VCC2 E2 E3 GND pa_bias
Xswitch EN IREF FEED REP VCC GND pa_switch

.ends orapa60_core
