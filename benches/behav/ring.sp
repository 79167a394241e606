* ring_bhv: behavioural stand-in of the ring for the loop's settling run and the swap runs.
* A phase integrator: C dθ/dt = f(itune) with θ in cycles, and eight phases
* φk = tanh(g·sin(2π(θ − k/8))) around the ring's common mode. f(itune) is the ring bench's fit
* f = fa + fb·I + fc·I² at the corner (parameters below, overridden by the measuring script).
* itune sinks its current into a 0.75 V diode stand-in, as the ring's mirror does.
.subckt ring_bhv vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
+ fa=0 fb=8e12 fc=0 vsw=0.35 gedge=6 th0=0.1
Rit itune itn 300
Vit itn vss 0.75
* θ: 1 V per cycle on a 1 pF integrator; the operating point holds it at th0 (a tenth of a
* cycle in, through 1e15 ohm) and it integrates from time 0 on
Bth vss th I = 1e-12*({fa} + {fb}*i(Vit) + {fc}*i(Vit)*i(Vit))*(time > 0)
Cth th vss 1p
Rth th th0n 1e15
Vth0 th0n vss {th0}
Bp0 ph0_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0)))
Bn0 ph0_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0)))
Bp1 ph1_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.125)))
Bn1 ph1_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.125)))
Bp2 ph2_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.25)))
Bn2 ph2_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.25)))
Bp3 ph3_p vss V = v(vreg) - {vsw}/2 + {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.375)))
Bn3 ph3_n vss V = v(vreg) - {vsw}/2 - {vsw}/2*tanh({gedge}*sin(6.283185307*(v(th) - 0.375)))
.ends ring_bhv
