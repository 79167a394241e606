* ------------------------------------------------------------------------------------------
* pfd_hold: detector held for the operating point
* ------------------------------------------------------------------------------------------

.subckt pfd_hold vddd vss ref div wsel up upb dn dnb pe_ok

* pump off, up and dn low
* The loop's run then starts the real detector from rest.
Rup up vss 1k
Rdn dn vss 1k
Rupb upb vddd 1k
Rdnb dnb vddd 1k

* pe_ok high
Rok pe_ok vddd 1k
.ends pfd_hold
