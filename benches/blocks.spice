* the drawn core and its off-core networks with every pin on a named node, and no
* interstage line: each block testbench wires the two cuts (c12b to b2, c2 to c23t) itself
Xcore rfin b1a b1 e1 c1 vcc1 c12b b2 e2 c2 vcc2 c23t c23b b3a b3b e3 c3a c3b outm rfout vccd iref
+ eref vcc 0 orapa60_core
Xinput b1a b1 e1 c1 vcc1 0 input_network
Xdriver c1 e2 c2 vcc2 0 driver_network
Xoutput c23t c23b b3a b3b e3 c3a c3b outm vcc vccd 0 output_network
Xbias eref 0 bias_network

* Thevenin source of the block under test: its EMF ramped up, and zs_r + j(w zs_l - 1/(w zs_c))
* at f0, which the model testbench sets to what the block sees in the amplifier
.param pavs_dbm=-40 f0=60e9 ramp=100p zs_r=50 zs_l=1f zs_c=10p
.param vs_amp={2*sqrt(2*zs_r*1e-3*pwr(10, pavs_dbm/10))}
Bsrc src 0 V = {vs_amp}*sin(2*pi*f0*time)*min(time/ramp, 1)
Rs src src1 {zs_r}
Ls src1 src2 {zs_l}
Cs src2 drive {zs_c}

