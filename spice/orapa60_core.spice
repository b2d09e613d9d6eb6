* orapa60 core: the drawn part of the amplifier (stages, bias, capacitors); its wire
* capacitance comes from the extracted layout
.include pa_input.spice
.include pa_driver.spice
.include pa_output.spice
.include pa_bias.spice

.subckt orapa60_core RFIN B1A B1 E1 C1 VCC1 C12B B2 E2 C2 VCC2 C23T C23B B3A B3B E3 C3A C3B
+ OUTM RFOUT VCC IREF EREF GND

* blocks; the bias bus is the reference's collector, IREF
Xin RFIN B1A B1 E1 C1 IREF GND pa_input
Xdrv C1 C12B B2 E2 C2 IREF GND pa_driver
Xout C23T C23B B3A B3B E3 C3A C3B OUTM RFOUT IREF GND pa_output
Xbias IREF EREF VCC VCC1 VCC2 E2 E3 GND pa_bias

.ends orapa60_core
