* eight-level 60 GHz sweep of the compression testbench. Level 0 is at -40 dBm and gives
* the small-signal gain to the observed output; the other seven sit at -2, -1, 0, +1, +2, +5
* and +8 dB from the input 1 dB point that this gain and the deck's expected output 1 dB
* point predict. The deck sets expected, voutx and istagex.
.param pin_dbm=-40
* the stage current comes from its feed coil; the output devices keep their names in the
* extracted core (xout_xq3a)
.save v(src) v(rfout) v(vdd) i(vdd) i(l.xdut.xoutput.xlc3.lmain)
.save @q.xdut.xcore.xout_xq3a.qnpn13g2[ib] @q.xdut.xcore.xout_xq3b.qnpn13g2[ib]
* output collectors, bases and emitter, and the output devices' thermal nodes (kelvin
* above ambient)
.save v(xdut.c3a) v(xdut.c3b) v(xdut.b3a) v(xdut.b3b) v(xdut.e3)
.save v(xdut.xcore.xout_xq3a.t) v(xdut.xcore.xout_xq3b.t)
* driver thermal nodes. The extraction numbers the two driver devices X40 and X41, and a
* redrawn core may number them otherwise. The run then stops at the missing vector, and the
* new names are in the run's cells.spice.
.save v(xdut.xcore.x40.t) v(xdut.xcore.x41.t)

.control
let offsets = vector(8)
let offsets[1] = -2
let offsets[2] = -1
let offsets[3] = 0
let offsets[4] = 1
let offsets[5] = 2
let offsets[6] = 5
let offsets[7] = 8
let knee = 0
foreach level 0 1 2 3 4 5 6 7
  if $level > 0
    let pin = knee + offsets[$level]
    alterparam pin_dbm = $&pin
    reset
  end

  * step of 1/42 period, so the 20-period window holds whole samples
  tran 0.396825p 1.5n 0 0.396825p
  let vsrc = v(src)
  let vout = $voutx
  let istage = $istagex
  let isup = -i(vdd)
  let vdd = v(vdd)
  let ib1 = @q.xdut.xcore.xout_xq3a.qnpn13g2[ib]
  let ib2 = @q.xdut.xcore.xout_xq3b.qnpn13g2[ib]
  let vc1 = v(xdut.c3a)
  let vc2 = v(xdut.c3b)
  let vb1 = v(xdut.b3a)
  let vb2 = v(xdut.b3b)
  let ve = v(xdut.e3)
  let rise1 = v(xdut.xcore.xout_xq3a.t)
  let rise2 = v(xdut.xcore.xout_xq3b.t)
  let driver_rise1 = v(xdut.xcore.x40.t)
  let driver_rise2 = v(xdut.xcore.x41.t)
  write level{$level}.raw vsrc vout istage isup vdd ib1 ib2 vc1 vc2 vb1 vb2 ve rise1 rise2 driver_rise1 driver_rise2

  * gain from the available input to vout (dBm in 50 ohm) by DFT over the last 20 periods
  if $level = 0
    let last = length(time) - 2
    let first = last - 839
    let arg = 2*pi*60e9*time
    let as = mean(vsrc[first,last]*cos(arg[first,last]))^2 + mean(vsrc[first,last]*sin(arg[first,last]))^2
    let ao = mean(vout[first,last]*cos(arg[first,last]))^2 + mean(vout[first,last]*sin(arg[first,last]))^2
    let gain_db = 10*log10(4*ao/as)
    let knee = $expected - gain_db + 1
    echo "sweep: small-signal gain $&gain_db dB to the observed output, knee placed at $&knee dBm"
  end
end
.endc
