* ------------------------------------------------------------------------------------------
* ring_set: oscillator of the settling run, a phase integrator
* ------------------------------------------------------------------------------------------

.global bhv_theta

.subckt ring_set vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ fa=0 fb=8e12 fc=0 vit=0.75 rit=300 vsw=0.35 th0=0.1

* itune diode as fitted, vit and slope rit
Rit itune itn {rit}
Vit itn vss {vit}

* supply current, 13 times itune
* the ratio ring_hold is sized for, so the regulator starts near its real load; not fitted
Bsup vreg vss I = 13*i(Vit)

* phase theta on bhv_theta, read by phmux_set
* f = fa + fb I + fc I^2, the ring bench's fit at the corner; held at th0 until time 0
Bth vss bhv_theta I = 1e-12*({fa} + {fb}*i(Vit) + {fc}*i(Vit)*i(Vit))*(time > 0)
Cth bhv_theta vss 1p
Rth bhv_theta th0n 1e15
Vth0 th0n vss {th0}

* phases at the common mode
* Nothing in the settling run reads them, so no GHz waveform sets the time step.
Rp0 ph0_p vreg 1k
Rn0 ph0_n vreg 1k
Rp1 ph1_p vreg 1k
Rn1 ph1_n vreg 1k
Rp2 ph2_p vreg 1k
Rn2 ph2_n vreg 1k
Rp3 ph3_p vreg 1k
Rn3 ph3_n vreg 1k
.ends ring_set
