* ldo_bhv: behavioural regulator for the swap runs: VREG 2.2 V behind 0.5 ohm, vmid 1.4 V behind 20 kohm.
.subckt ldo_bhv vdda vss vbg ib en vreg vmid
Rib ib vss 40k
Vr vri vss 2.2
Rr vri vreg 0.5
Vm vmi vss 1.4
Rm vmi vmid 20k
.ends ldo_bhv
