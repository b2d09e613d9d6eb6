orapa60 dac_dnl: the phase shifter's current DAC over its codes at the nominal bias, for the mismatch run
.include benches/dac.spice

.control
* every code at the nominal bias current
alterparam ibias = 68u
reset
dc vcode 0 63 1
let ip = i(vp)
let in = i(vn)
let isupply = i(vsup)
let iset = i(vib)
write dac_dc68.raw code ip in isupply iset
.endc
.end
