* v2i_bhv: behavioural V-to-I: itune gets iv0 + gm*(vctrl - vmid) from VREG, kept positive by a
* smooth corner (a kink would stall the Newton iterations).
.subckt v2i_bhv vreg vss vctrl vmid ib itune iv0=40u gm=37.5u
Rib ib vss 40k
Bv vreg itune I = 0.5*({iv0} + {gm}*(v(vctrl) - v(vmid)) + sqrt(({iv0} + {gm}*(v(vctrl) - v(vmid)))**2 + 1e-12))
.ends v2i_bhv
