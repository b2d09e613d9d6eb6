orapa60 block_input: the input stage from the 50 ohm source, delivering its power into the driver block (transducer gain)
.include spice/orapa60.spice
.include benches/supply.spice
.include benches/blocks.spice

* source: the antenna port at RFIN
Vfeed drive rfin 0
* a DC path for the cut node, which sits between two capacitors
Rbleed drive 0 100k

* load: the driver block, biased and undriven, whose output line ends in the output
* block's small-signal input impedance zl_r + j(w zl_l - 1/(w zl_c)) at f0
.param zl_r=5 zl_l=1f zl_c=10p
XLw12 c12b b2cut 0 line len={len_c12} w={w_c12} scale={wire_scale}
Vcut b2cut b2 0
XLw2 c2 c23load 0 driver_line
Rl c23load load1 {zl_r}
Ll load1 load2 {zl_l}
Cl load2 0 {zl_c}

* output block biased, its input cut and terminated
Rterm c23t 0 50
Rload rfout 0 50

.control
set vdelx = "v(b2)"
set idelx = "i(vcut)"
set istagex = "i(l.xinput.xlc1.lmain)"
.endc
.include benches/block_level.spice
.end
