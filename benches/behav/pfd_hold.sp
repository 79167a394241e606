* pfd_hold: the detector's place in the loop's operating-point run (benches/loop_op.sp): the pump
* held off (up and dn low), pe_ok high. The loop's run then starts the real detector from rest.
.subckt pfd_hold vddd vss ref div wsel up upb dn dnb pe_ok
Rup up vss 1k
Rdn dn vss 1k
Rupb upb vddd 1k
Rdnb dnb vddd 1k
Rok pe_ok vddd 1k
.ends pfd_hold
