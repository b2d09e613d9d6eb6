orapa60 amplify: transient power gain at 60 GHz, -30 dBm available input
.include spice/orapa60.spice
.include benches/fixture.spice
.save v(src) v(rfout)

.control
* step of 1/42 period, so the 20-period window holds whole samples
tran 0.396825p 1.2n 0 0.396825p
let vsrc = v(src)
let vout = v(rfout)
write amplify.raw vsrc vout
.endc
.end
