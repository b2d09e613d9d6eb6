* orapa60 testbench part: 1 mA into IREF from an lv PMOS mirror on VCC, stopped while RUN is
* low (RUN at VCC runs it)
.subckt pmos_source VCC OUT GND RUN

* reference, 0.1 mA (K = 10), standing for the user's bandgap output, which the user turns
* off to stop the source: full above 3/4 of VCC on RUN, none below 1/4
Bin GATE GND I = {100u}*min(1, max(0, 2*v(run)/v(vcc) - 0.5))

* input device, diode-connected: a tenth of the output device's width at a tenth of its
* current, so both run at the same current density
XMin GATE GATE VCC VCC sg13_lv_pmos w=640u l=2u ng=64

* Output device. W/L = 3200 puts it in moderate inversion, with Vsd,sat = 0.11 V at
* slow_cold, so it stays saturated with 0.19 V from VCC to the pin. L = 2 um is for output
* resistance, because the input device sits at Vsd = Vsg (0.48 V at slow_cold) and the
* output device 0.29 V lower, which leaves it 3.4 % short. Fingers of 10 um, because the
* kit's model gives one long finger far more resistance.
XMout OUT GATE VCC VCC sg13_lv_pmos w=6400u l=2u ng=640

* stop: with RUN low this kit PMOS pulls the 90 pF gate to VCC, so the output device is off
* and leaks only what its Vsg = 0 lets through
XMstop GATE RUN VCC VCC sg13_lv_pmos w=10u l=0.13u

.ends pmos_source
