* banddac_bhv: behavioural band DAC: itune = i0 + code*ilsb from VREG, code = {b8..b0}; the code
* is decoded into a node voltage first (1 V per ampere), so the output source stays smooth.
.subckt banddac_bhv vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib itune i0=150u ilsb=0.7u
Rib ib vss 40k
* a smooth logic threshold at VDDD/2 (a hard comparison would stall the Newton iterations as a code line ramps)
.func stp(x) {0.5*(1+tanh((x-0.5*vddd)/0.02))}
Bcode iv vss V = {i0} + {ilsb}*(256*stp(v(b8)) + 128*stp(v(b7)) + 64*stp(v(b6))
+ + 32*stp(v(b5)) + 16*stp(v(b4)) + 8*stp(v(b3)) + 4*stp(v(b2))
+ + 2*stp(v(b1)) + stp(v(b0)))
Bd vreg itune I = v(iv)
.ends banddac_bhv
