* level loop of the block testbenches: the deck names the delivered node (vdelx), the
* current into the next block (idelx) and the stage's feed coil (istagex); the model
* testbench sets levels, first (the first file's index) and tstep for the block's own placement
.control
let index = $first
foreach pavs $levels
  alterparam pavs_dbm = $pavs
  reset
  tran $tstep 1.5n 0 $tstep
  let vsrc = v(src)
  let vdel = $vdelx
  let idel = $idelx
  let istage = $istagex
  write level{$&index}.raw vsrc vdel idel istage
  let index = index + 1
end
.endc
