* ------------------------------------------------------------------------------------------
* presc_set: prescaler held for the settling run
* ------------------------------------------------------------------------------------------

.subckt presc_set vdda vddd vss ck_p ck_n mc ib pck_p pck_n

* bias input load
Rib ib vss 40k

* pck held
* phmux_set divides theta itself
Bpp pck_p vss V = v(vdda)
Bpn pck_n vss V = v(vdda) - 0.4
.ends presc_set
