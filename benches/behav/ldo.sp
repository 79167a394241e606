* ------------------------------------------------------------------------------------------
* ldo_bhv: behavioural regulator for the swap runs
* ------------------------------------------------------------------------------------------

.subckt ldo_bhv vdda vss vbg ib en vreg vmid

* bias input load
Rib ib vss 40k

* VREG 2.2 V, 0.5 ohm
Vr vri vss 2.2
Rr vri vreg 0.5

* vmid 1.4 V, 20 kohm
Vm vmi vss 1.4
Rm vmi vmid 20k
.ends ldo_bhv
