* presc_hold: the prescaler's place in the loop's operating-point run: pck held.
.subckt presc_hold vdda vddd vss ck_p ck_n mc ib pck_p pck_n
Rib ib vss 40k
Rpp pck_p vdda 1k
Rpn pck_n vdda 1.4k
.ends presc_hold
