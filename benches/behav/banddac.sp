* ------------------------------------------------------------------------------------------
* banddac_bhv: behavioural band DAC
* ------------------------------------------------------------------------------------------

.subckt banddac_bhv vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib itune i0=150u ilsb=0.7u

* bias input load
Rib ib vss 40k

* smooth logic threshold
* Use tanh, not a hard comparison, which stalls the Newton iterations as a code line ramps.
.func stp(x) {0.5*(1+tanh((x-0.5*vddd)/0.02))}

* code as a voltage, 1 V per ampere
* Decode into a node first, so the output source stays smooth.
Bcode iv vss V = {i0} + {ilsb}*(256*stp(v(b8)) + 128*stp(v(b7)) + 64*stp(v(b6))
+ + 32*stp(v(b5)) + 16*stp(v(b4)) + 8*stp(v(b3)) + 4*stp(v(b2))
+ + 2*stp(v(b1)) + stp(v(b0)))

* output current
Bd vreg itune I = v(iv)
.ends banddac_bhv
