* ------------------------------------------------------------------------------------------
* ring_hold: ring held for the operating point
* ------------------------------------------------------------------------------------------

.subckt ring_hold vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n

* itune diode, as the ring's, with a current probe
* Hold the ring by its diode and a sink of its current from VREG: an oscillator has no
* operating point that a transient search settles to, and the regulator must settle at the
* ring's load. The ring's own nodes come from bench ring_op at this VREG and itune.
Vmeas itune itd 0
xmd itd itd vss vss sg13_hv_nmos w=40u l=1u ng=4

* supply sink, 13 times itune
* four tails at 3x the diode, replica tail 3/4, amplifier tail 1/4
xms vreg itd vss vss sg13_hv_nmos w=520u l=1u ng=52

* phases at VREG
Rp0 ph0_p vreg 1k
Rn0 ph0_n vreg 1k
Rp1 ph1_p vreg 1k
Rn1 ph1_n vreg 1k
Rp2 ph2_p vreg 1k
Rn2 ph2_n vreg 1k
Rp3 ph3_p vreg 1k
Rn3 ph3_n vreg 1k
.ends ring_hold
