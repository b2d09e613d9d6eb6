* Lumped on-chip coil, Q = q at fq. A quarter of the loss at fq is series R_dc and
* the rest is R_p across L, so the DC drop stays small and the loss falls at low
* frequency as in a spiral. With R_p = 20 wL (q/15) the parallel part alone gives
* 0.0499 wL of series loss and R_dc adds 0.0167 wL, for Q = 15.0 at fq.
.subckt coil A B l=100p q=15 fq=60e9
Lmain A mid {l}
Rp A mid {20*6.283185307*fq*l*15/q}
Rdc mid B {0.25*6.283185307*fq*l/q}
.ends coil
