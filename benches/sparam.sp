orapa60 sparam: S-parameters from 1 to 120 GHz, with the unextracted inductances at half and twice their estimate
.include spice/orapa60.spice
Vdd vdd 0 {vdd}
Lsup vdd vline 50p
Rsup vline vcc 0.5
Iref vdd iref 1m
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
* EN on VCC, or on ground for standby (enable = 0)
.param enable=1
Ron vcc en {enable ? 1m : 1T}
Roff en 0 {enable ? 1T : 1m}
Xdut rfin rfout vcc iref en 0 orapa60

.control
sp lin 239 1G 120G
write sparam.raw s_1_1 s_2_1 s_1_2 s_2_2

* emitter returns
alterparam ret_scale=0.5
reset
sp lin 239 1G 120G
write sparam_ret_half.raw s_1_1 s_2_1 s_1_2 s_2_2
alterparam ret_scale=2
reset
sp lin 239 1G 120G
write sparam_ret_double.raw s_1_1 s_2_1 s_1_2 s_2_2
alterparam ret_scale=1

* signal wires
alterparam wire_scale=0.5
reset
sp lin 239 1G 120G
write sparam_wire_half.raw s_1_1 s_2_1 s_1_2 s_2_2
alterparam wire_scale=2
reset
sp lin 239 1G 120G
write sparam_wire_double.raw s_1_1 s_2_1 s_1_2 s_2_2
alterparam wire_scale=1

* standby isolation
alterparam enable=0
reset
sp lin 239 1G 120G
write sparam_standby.raw s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
