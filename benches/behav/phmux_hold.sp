* phmux_hold: the multiplexer's place in the loop's operating-point run: its bias input sunk,
* its CML outputs held at their levels (the run then starts the real block from rest).
.subckt phmux_hold vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n
Rib ib vss 40k
Rc0p ck0_p vdda 1k
Rc0n ck0_n vdda 1.4k
Rc2p ck2_p vdda 1k
Rc2n ck2_n vdda 1.4k
Rdp div_p vdda 1.4k
Rdn div_n vdda 1k
.ends phmux_hold
