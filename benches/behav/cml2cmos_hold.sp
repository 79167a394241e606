* cml2cmos_hold: the converter's place in the loop's operating-point run: its output low.
.subckt cml2cmos_hold vdda vddd vss in_p in_n ib out
Rib ib vss 40k
Ro out vss 1k
.ends cml2cmos_hold
