* ------------------------------------------------------------------------------------------
* counters_set: counters held for the settling run
* ------------------------------------------------------------------------------------------

.subckt counters_set vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc

* bias input load
Rib ib vss 40k

* mc and tc low
* phmux_set divides theta itself
Rmc mc vss 1k
Rtc tc vss 1k
.ends counters_set
