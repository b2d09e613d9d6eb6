* pa_phase with its two DACs. The testbench adds the DAC bits, what drives RFIN and what
* loads RFOUT

.param ilsb=68u
Vdd vdd 0 {vdd}
Ibias_i ibias_i 0 {ilsb}
Ibias_q ibias_q 0 {ilsb}

XdacI vdd ibias_i is i4 i3 i2 i1 i0 dac0 dac180 0 pa_dac
XdacQ vdd ibias_q qs q4 q3 q2 q1 q0 dac90 dac270 0 pa_dac

* each DAC output reaches its reference through a 0 V source that reads its current
Vr0 dac0 r0 0
Vr90 dac90 r90 0
Vr180 dac180 r180 0
Vr270 dac270 r270 0

Xphase rfin rfout vdd r0 r90 r180 r270 0 pa_phase
