* orapa60 testbench part: the undriven amplifier between its 50 ohm ports, its supply stepped
* from 0.95 vdd through the package and board line. The step starts from the operating point
* at 0.95 vdd, because a start from zero leaves the stages off for nanoseconds while IREF
* charges the bias decoupling
Vdd vdd 0 PWL(0 {0.95*vdd} 100p {0.95*vdd} 150p {vdd})
Lsup vdd vline 50p
Rsup vline vcc 0.5
Rsrc rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc iref vcc 0 orapa60
