* ------------------------------------------------------------------------------------------
* outbuf_hold: output buffer held for the operating point
* ------------------------------------------------------------------------------------------

.subckt outbuf_hold vdda vddd vss in_p in_n ib clkout

* bias input load
Rib ib vss 40k

* output low
Ro clkout vss 1k
.ends outbuf_hold
