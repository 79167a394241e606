* ring_set: the oscillator of the settling run (the two-run form): a phase integrator only.
* C dθ/dt = f(itune), θ in cycles on the global node bhv_theta, read by phmux_set, which divides
* it. f(itune) = fa + fb·I + fc·I² is the fit of the ring bench at the corner; itune sinks its
* current into the ring's diode as fitted (vit at iref, slope rit). The eight phases sit at the
* ring's common mode: nothing in the settling run reads them, so no GHz waveform sets its steps.
.global bhv_theta
.subckt ring_set vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ fa=0 fb=8e12 fc=0 vit=0.75 rit=300 vsw=0.35 th0=0.1
Rit itune itn {rit}
Vit itn vss {vit}
* supply current: 13 times itune from VREG (four tails at three times the diode, replica and
* amplifier tails 3/4 and 1/4), the ratio ring_hold is sized for in the operating-point run, so
* the regulator starts near its real load. The ratio is not fitted to the ring bench
Bsup vreg vss I = 13*i(Vit)
Bth vss bhv_theta I = 1e-12*({fa} + {fb}*i(Vit) + {fc}*i(Vit)*i(Vit))*(time > 0)
Cth bhv_theta vss 1p
Rth bhv_theta th0n 1e15
Vth0 th0n vss {th0}
Rp0 ph0_p vreg 1k
Rn0 ph0_n vreg 1k
Rp1 ph1_p vreg 1k
Rn1 ph1_n vreg 1k
Rp2 ph2_p vreg 1k
Rn2 ph2_n vreg 1k
Rp3 ph3_p vreg 1k
Rn3 ph3_n vreg 1k
.ends ring_set
