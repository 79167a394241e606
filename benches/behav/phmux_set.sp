* ------------------------------------------------------------------------------------------
* phmux_set: divider of the settling run
* ------------------------------------------------------------------------------------------

.subckt phmux_set vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc p2 p1 p0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n nf=25.6 g=6

* bias input load
Rib ib vss 40k

* DIV from theta
* Raise DIV each time theta/N.F passes an integer, so it divides by N.F on average; the
* modulator's pattern is left to the transistor run.
* Keep the edge near 0.6 ns at g = 6: with g = 30 a 100 ps step crossed a falling edge in
* one step, and the converter's keepers stalled ngspice (timestep 1e-22, tt).
Bdp dpi vss V = v(vdda) - 0.2 + 0.2*tanh({g}*sin(6.283185307*v(bhv_theta)/{nf}))
Bdn dni vss V = v(vdda) - 0.2 - 0.2*tanh({g}*sin(6.283185307*v(bhv_theta)/{nf}))

* source impedance and load, 1 kohm into 10 fF
Rdp dpi div_p 1k
Rdn dni div_n 1k
Cdp div_p vss 10f
Cdn div_n vss 10f

* ck0 and ck2 static, no phase is needed
Bc0p ck0_p vss V = v(vdda)
Bc0n ck0_n vss V = v(vdda) - 0.4
Bc2p ck2_p vss V = v(vdda)
Bc2n ck2_n vss V = v(vdda) - 0.4
.ends phmux_set
