* counters_hold: the counters' place in the loop's operating-point run: mc, tc and ps low.
.subckt counters_hold vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib mc tc ps2 ps1 ps0
Rib ib vss 40k
Rmc mc vss 1k
Rtc tc vss 1k
Rps2 ps2 vss 1k
Rps1 ps1 vss 1k
Rps0 ps0 vss 1k
.ends counters_hold
