* outbuf_hold: the output buffer's place in the loop's operating-point run: its output low.
.subckt outbuf_hold vdda vddd vss in_p in_n ib clkout
Rib ib vss 40k
Ro clkout vss 1k
.ends outbuf_hold
