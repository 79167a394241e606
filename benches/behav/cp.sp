* ------------------------------------------------------------------------------------------
* cp_bhv: behavioural charge pump
* ------------------------------------------------------------------------------------------

.subckt cp_bhv vdda vddd vss up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl

* bias input load
Rib ib vss 40k

* smooth logic threshold
* Use tanh, not a hard comparison, which stalls the Newton iterations as a code line ramps.
.func stp(x) {0.5*(1+tanh((x-0.5*vddd)/0.02))}

* codes as voltages, 1 V per ampere
* Decode into nodes first, so the pump source stays a smooth product.
* Icp = 80 + 11.33 code uA; bleed 0, 1.5, 2.5 or 3.5% of Icp
Bicp icpv vss V = 1e-6*(80 + 11.33*(8*stp(v(icp3)) + 4*stp(v(icp2)) + 2*stp(v(icp1)) + stp(v(icp0))))
Bbl blv vss V = 0.015*stp(v(bleed0))*(1 - stp(v(bleed1))) + 0.025*stp(v(bleed1))*(1 - stp(v(bleed0))) + 0.035*stp(v(bleed1))*stp(v(bleed0))
Bhd hdv vss V = stp(v(hold))

* pump output
* Fade up within 0.1 V of 3.0 V and down within 0.1 V of 0.3 V, as a cascoded pump does.
* hold stops the pump and ties vctrl to vmid through 2 kohm
Bcp vss vctrl I = (1 - v(hdv))*v(icpv)*(v(up)/{vddd}*0.5*(1 + tanh((3.0 - v(vctrl))/0.1))
+ - (v(dn)/{vddd} + v(blv))*0.5*(1 + tanh((v(vctrl) - 0.3)/0.1))) + v(hdv)*(v(vmid) - v(vctrl))/2k
.ends cp_bhv
