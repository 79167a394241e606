* ------------------------------------------------------------------------------------------
* ring_bhv: behavioural ring oscillator, a phase integrator
* ------------------------------------------------------------------------------------------

.subckt ring_bhv vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ fa=0 fb=8e12 fc=0 vsw=0.35 gedge=6 th0=0.1

* itune diode stand-in, 0.75 V
Rit itune itn 300
Vit itn vss 0.75

* phase theta, 1 V per cycle on 1 pF
* f = fa + fb I + fc I^2, the ring bench's fit at the corner, set by the measuring script.
* Hold theta at th0 through 1e15 ohm for the operating point; it integrates from time 0.
Bth vss th I = 1e-12*({fa} + {fb}*i(Vit) + {fc}*i(Vit)*i(Vit))*(time > 0)
Cth th vss 1p
Rth th th0n 1e15
Vth0 th0n vss {th0}

* eight phases
* tanh(gedge sin(2 pi (theta - k/8))) about the ring's common mode
Bp0 ph0_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0)))
Bn0 ph0_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0)))
Bp1 ph1_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.125)))
Bn1 ph1_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.125)))
Bp2 ph2_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.25)))
Bn2 ph2_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.25)))
Bp3 ph3_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.375)))
Bn3 ph3_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.375)))
.ends ring_bhv
