orapa60 block_output: the output stage from the driver block's output impedance, delivering its power into the 50 ohm port (transducer gain)
.include spice/orapa60.spice
.include benches/supply.spice
.include benches/blocks.spice

* source: at C23T, with the driver block's output impedance seen through the C2 line
Vfeed drive c23t 0
* a DC path for the cut node, which sits between two capacitors
Rbleed drive 0 100k

* input and driver blocks biased and undriven, the driver's output line terminated
Rsrc rfin 0 50
XLw12 c12b b2 0 line len={len_c12} w={w_c12} scale={wire_scale}
XLw2 c2 c2end 0 driver_line
Rterm c2end term 50
Cterm term 0 10p

* load: the antenna port
Vcut rfout rfload 0
Rload rfload 0 50

.control
set vdelx = "v(rfout)"
set idelx = "i(vcut)"
set istagex = "i(l.xoutput.xlc3.lmain)"
.endc
.include benches/block_level.spice
.end
