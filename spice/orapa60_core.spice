* orapa60 core: the drawn part of the amplifier (stages, bias, capacitors)
.include pa_input.spice
.include pa_driver.spice
.include pa_output.spice
.include pa_bias.spice

.subckt orapa60_core RFIN B1A B1 E1 C1 VCC1 C12B B2 E2 C2 VCC2 C23B B3A B3B E3 C3A C3B
+ OUTM RFOUT VCC IREF GND

* blocks; the bias bus is the reference's collector, IREF
Xin RFIN B1A B1 E1 C1 IREF GND pa_input
Xdrv C1 C12B B2 E2 C2 IREF GND pa_driver
Xout C2 C23B B3A B3B E3 C3A C3B OUTM RFOUT IREF GND pa_output
Xbias IREF VCC VCC1 VCC2 E2 E3 GND pa_bias

* estimated wire loads on the RF nets, until the layout is extracted
Xw1 RFIN GND cparasitic c=10f
Xw2 B1A GND cparasitic c=5f
Xw3 B1 GND cparasitic c=5f
Xw4 C1 GND cparasitic c=8f
Xw5 C12B GND cparasitic c=4f
Xw6 B2 GND cparasitic c=6f
Xw7 C2 GND cparasitic c=8f
Xw8 C23B GND cparasitic c=4f
Xw9 B3A GND cparasitic c=4f
Xw10 B3B GND cparasitic c=4f
Xw11 C3A GND cparasitic c=4f
Xw12 C3B GND cparasitic c=4f
Xw13 OUTM GND cparasitic c=8f
Xw14 RFOUT GND cparasitic c=10f

.ends orapa60_core
