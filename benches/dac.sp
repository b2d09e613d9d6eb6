orapa60 dac: the phase shifter's current DAC into stand-ins of its references, over its codes, with its outputs held, and through code steps
.include benches/dac.spice

.control
* every code at the nominal bias current. The DAC has no loop but its
* diodes, so DC sweeps are fine here
alterparam ibias = 68u
reset
dc vcode 0 63 1
let ip = i(vp)
let in = i(vn)
let isupply = i(vsup)
let iset = i(vib)
write dac_dc68.raw code ip in isupply iset

* code 31 at each sign with both outputs held at 0.82 and 0.95 V
alterparam force = 1
reset
dc vf 0.82 0.95 0.13 vcode 31 63 32
let ip = i(vp)
let in = i(vn)
let vheld = v(held)
let iset = i(vib)
write dac_force.raw code vheld ip in iset

alterparam force = 0
reset
* 12 dwells of 15 ns
tran 10p 180n 0 200p
let ip = i(vp)
let in = i(vn)
let vsign = v(sign)
let vm4 = v(m4)
let vm3 = v(m3)
let vm2 = v(m2)
let vm1 = v(m1)
let vm0 = v(m0)
let vsupply = v(vdd)
let vb = v(xdut.vb)
let iset = i(vib)
write dac_tran.raw ip in vsign vm4 vm3 vm2 vm1 vm0 vsupply vb iset
.endc
.end
