orapa60 block_driver: the driver from the input block's output impedance, delivering its power into the output block (transducer gain)
.include spice/orapa60.spice
.include benches/supply.spice
.include benches/blocks.spice

* source: at B2, with the input block's output impedance seen through the C12B line
Vfeed drive b2 0

* input block biased and undriven, its output cut and terminated
Rsrc rfin 0 50
Rterm c12b 0 50

* load: the output block, biased and undriven, with its network and the 50 ohm port
XLw2 c2 c23cut 0 driver_line
Vcut c23cut c23t 0
Rload rfout 0 50

.control
set vdelx = "v(c23t)"
set idelx = "i(vcut)"
set istagex = "i(l.xdriver.xlc2.lmain)"
.endc
.include benches/block_level.spice
.end
