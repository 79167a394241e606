* presc_set: the prescaler's place in the settling run (phmux_set divides θ itself): pck held.
.subckt presc_set vdda vddd vss ck_p ck_n mc ib pck_p pck_n
Rib ib vss 40k
Bpp pck_p vss V = v(vdda)
Bpn pck_n vss V = v(vdda) - 0.4
.ends presc_set
