* ------------------------------------------------------------------------------------------
* v2i_bhv: behavioural V-to-I converter
* ------------------------------------------------------------------------------------------

.subckt v2i_bhv vreg vss vctrl vmid ib itune iv0=40u gm=37.5u

* bias input load
Rib ib vss 40k

* iv0 + gm*(vctrl - vmid), kept positive
* Round the corner at zero smoothly: a kink stalls the Newton iterations.
Bv vreg itune I = 0.5*({iv0} + {gm}*(v(vctrl) - v(vmid)) + sqrt(({iv0} + {gm}*(v(vctrl) - v(vmid)))**2 + 1e-12))
.ends v2i_bhv
