* counters_set: the counters' place in the settling run (phmux_set divides θ itself): mc, tc low.
.subckt counters_set vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc
Rib ib vss 40k
Rmc mc vss 1k
Rtc tc vss 1k
.ends counters_set
