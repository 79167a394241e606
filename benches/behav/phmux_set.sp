* phmux_set: the divider of the settling run (the two-run form). DIV rises each time θ/N.F
* passes an integer (θ from ring_set, in VCO cycles), so it divides by N.F on average: the
* modulator's pattern is left out of this run (the transistor run carries it). DIV leaves at
* VDDA CML levels through 1 kohm into 10 fF. ck0 and ck2 are held static: nothing in this run
* needs the phases.
* Keep the edge near 0.6 ns at 125 MHz (g = 6): with g = 30 (about 60 ps) a 100 ps time step
* crossed a falling edge in one step, and the converter's keepers then stalled ngspice
* (timestep 1e-22 at 118 ns and 264 ns, tt). The converter's gain restores a sharp DIVCLK.
.subckt phmux_set vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n nf=25.6 g=6
Rib ib vss 40k
Bdp dpi vss V = v(vdda) - 0.2 + 0.2*tanh({g}*sin(6.283185307*v(bhv_theta)/{nf}))
Bdn dni vss V = v(vdda) - 0.2 - 0.2*tanh({g}*sin(6.283185307*v(bhv_theta)/{nf}))
Rdp dpi div_p 1k
Rdn dni div_n 1k
Cdp div_p vss 10f
Cdn div_n vss 10f
Bc0p ck0_p vss V = v(vdda)
Bc0n ck0_n vss V = v(vdda) - 0.4
Bc2p ck2_p vss V = v(vdda)
Bc2n ck2_n vss V = v(vdda) - 0.4
.ends phmux_set
