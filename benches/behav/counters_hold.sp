* counters_hold: the counters' place in the loop's operating-point run: mc and tc low.
.subckt counters_hold vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc
Rib ib vss 40k
Rmc mc vss 1k
Rtc tc vss 1k
.ends counters_hold
