orapa60 interfaces: small-signal impedances either side of the two interstage cuts, the amplifier between its 50 ohm ports
.include spice/orapa60.spice
.include benches/supply.spice
.include benches/blocks.spice

* the whole amplifier, undriven, with a probe at each cut
Vfeed drive rfin 0
* a DC path for the cut node, which sits between two capacitors
Rbleed drive 0 100k
Rload rfout 0 50
XLw12 c12b b2cut 0 line len={len_c12} w={w_c12} scale={wire_scale}
Vcut12 b2cut b2 0
XLw2 c2 c23cut 0 driver_line
Vcut23 c23cut c23t 0

* a test current into each cut in turn
.param inject_b2=1 inject_c23t=0
Ib2 0 b2 dc 0 ac {inject_b2}
Ic23t 0 c23t dc 0 ac {inject_c23t}

.control
reset
ac lin 1 $f0 $f0
let v = v(b2)
let iback = i(vcut12)
write b2.raw v iback
alterparam inject_b2 = 0
alterparam inject_c23t = 1
reset
ac lin 1 $f0 $f0
let v = v(c23t)
let iback = i(vcut23)
write c23t.raw v iback
.endc
.end
