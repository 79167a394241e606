* ring_hold: the ring's place in the loop's operating-point run (benches/loop_op.sp): an
* oscillator has no operating point that a transient search settles to, so the ring is held by
* its itune diode (the same device as the ring's, with a 0 V source that reads its current) and a
* sink that draws the ring's current from VREG (its four tails, three times the diode each, and
* the replica's and the amplifier's tails, 3/4 and 1/4 of it: 13 times in all), so that the regulator
* settles at the ring's load. The ring's own nodes come from an operating point of the ring alone
* (benches/ring_op.sp) at this VREG and this itune current.
.subckt ring_hold vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
Vmeas itune itd 0
xmd itd itd vss vss sg13_hv_nmos w=40u l=1u ng=4
xms vreg itd vss vss sg13_hv_nmos w=520u l=1u ng=52
Rp0 ph0_p vreg 1k
Rn0 ph0_n vreg 1k
Rp1 ph1_p vreg 1k
Rn1 ph1_n vreg 1k
Rp2 ph2_p vreg 1k
Rn2 ph2_n vreg 1k
Rp3 ph3_p vreg 1k
Rn3 ph3_n vreg 1k
.ends ring_hold
