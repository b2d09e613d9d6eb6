orapa60 levels: the whole amplifier at a list of available input levels, for the model's long records
.include spice/orapa60.spice
.include benches/fixture.spice
.save v(src) v(rfout)

.control
let index = $first
foreach pin $levels
  alterparam pin_dbm = $pin
  reset
  tran $tstep 1.5n 0 $tstep
  let vsrc = v(src)
  let vout = v(rfout)
  write level{$&index}.raw vsrc vout
  let index = index + 1
end
.endc
.end
