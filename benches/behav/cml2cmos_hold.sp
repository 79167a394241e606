* ------------------------------------------------------------------------------------------
* cml2cmos_hold: converter held for the operating point
* ------------------------------------------------------------------------------------------

.subckt cml2cmos_hold vdda vddd vss in_p in_n ib out

* bias input load
Rib ib vss 40k

* output low
Ro out vss 1k
.ends cml2cmos_hold
