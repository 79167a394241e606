* ------------------------------------------------------------------------------------------
* vwin_bhv: behavioural window comparators
* ------------------------------------------------------------------------------------------

.subckt vwin_bhv vdda vddd vss vctrl ib vc_hi vc_lo

* bias input load
Rib ib vss 40k

* thresholds 1.8 V and 1.0 V, smooth outputs at VDDD
Bh vc_hi vss V = 0.5*v(vddd)*(1 + tanh((v(vctrl) - 1.8)/0.02))
Bl vc_lo vss V = 0.5*v(vddd)*(1 + tanh((1.0 - v(vctrl))/0.02))
.ends vwin_bhv
