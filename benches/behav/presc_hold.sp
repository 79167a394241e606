* ------------------------------------------------------------------------------------------
* presc_hold: prescaler held for the operating point
* ------------------------------------------------------------------------------------------

.subckt presc_hold vdda vddd vss ck_p ck_n mc ib pck_p pck_n

* bias input load
Rib ib vss 40k

* pck held
Rpp pck_p vdda 1k
Rpn pck_n vdda 1.4k
.ends presc_hold
