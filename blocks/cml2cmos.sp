* cml2cmos: VDDA CML to VDDD CMOS converter (aucoresynth, IHP SG13G2)
*
*   cml2cmos vdda vddd vss in_p in_n ib out
*
* in_p/in_n  VDDA CML (high ~ VDDA, 0.30-0.45 V a side): pck inside the counters, DIV in the top level
* ib         20 uA from the bias block, sunk by the diode xmb; the VDDD-side currents mirror it
* out        VDDD CMOS, rises with in_p; drives the counters' clock net or DIVCLK (30 fF of wire,
*            the PFD's div input and the logic)
*
* Signal path:
*   1. followers (npn, rhigh pull-downs) move the input one Vbe down, under the gain pair's collectors;
*   2. an npn gain pair (resistor tail) makes 0.75 V a side at VDDA, so that the MOS stages after it
*      are fully switched at every corner;
*   3. followers and a 1.3 V rppd level shift (100 uA sinks, cap_cmim across each resistor for the
*      edges) bring the pair to gp/gn, 0.3-1.0 V (tt), in VDDD's range;
*   4. two mirror-loaded nmos comparators of opposite sense (da rises with in_p, db with in_n) and an
*      inverter each (xa, xb); weak cross-coupled inverters between xa and xb pull the two crossings
*      together. Each comparator alone has unequal rise and fall delays (the mirror's pole); the
*      pair makes the rising edge of one and the falling edge of the other act at once, so the
*      output keeps the input's duty (45-55 % over the corners, bench cml2cmos_duty);
*   5. inv_8 on xa drives out (a dummy inv_8 on xb keeps xa and xb equally loaded).
* The level shift tracks: its current is ib (vbg / R_rppd in the bias block) times a mirror ratio
* and its resistor is rppd, so I*R holds over the resistor corners; the follower's Vbe and VDDA
* move gp/gn by about +-0.15 V between the corners (gp swings 0.21-0.87 V slow, 0.45-1.13 V fast).
*
* Sizes. Reference figures are the project's tables (build/tables, tt unless named):
*  - npn13G2 Nx=1 everywhere: 50-300 uA, fT 130-220 GHz (tables npn_ft, Vce 1 V); the follower
*    and gain stages are not what limits the delay (gp crosses 8-30 ps after the input).
*  - follower pull-downs rhigh w=1u l=33u: 1478 ohm/sq * 33 + 160 = 48.9 kohm (tables res_sheet),
*    ~46 uA at 2.25 V: the gain pair's base load (~5 fF) needs no more.
*  - gain loads rppd w=1u l=10.5u: 256.9 * 10.5 + 70 = 2767 ohm; tail rppd l=20u: 5208 ohm at about
*    1.4 V -> ~270 uA -> 0.75 V a side. A resistor tail: the emitters sit at VDDA - 2 Vbe - 0.2 V,
*    where VDDA and Vbe move in opposite directions at the slow and fast corners, and the output's
*    high level (VDDA) does not depend on the tail current.
*  - level shift rppd w=1u l=50u: 12.9 kohm * 100 uA = 1.29 V; bypass cap_cmim 6x6 um: 1.5 fF/um2
*    (tables cmim) -> 55 fF against ~25 fF at gp, so the edge steps 0.7 of its size at once and
*    the rest settles within R*C = 1 ns (both sides alike: the differential crossing is unchanged).
*  - sinks lv nmos w=2u l=1u per 20 uA unit = 10 uA/um: tables gmid_lvn: L=1u, gm/ID=8 -> 9.1 uA/um,
*    vdsat 0.22 V; gp's low level (0.21 V at the slow corner) keeps them near saturation.
*  - comparators: tail 320 uA (16 units); pair lv nmos w=3u (ng=2) l=0.13u, 53 uA/um at balance:
*    tables gmid_lvn: L=0.13u, gm/ID ~ 7, fT ~ 45 GHz; mirror lv pmos w=3u l=0.13u (gm/ID ~ 5).
*    gp/gn move 0.6-0.7 V a side. Weakness: with one input at its high level (~0.95 V tt) and all
*    of the tail in one device (~107 uA/um, Vgs ~ 0.85 V), the tail node sits at ~0.1 V, in
*    triode, so the comparators slew on less than their 320 uA until the falling input (slewing
*    on its 100 uA sink) has come down; that, not the bipolar front end, sets the ~190 ps delay
*    (tt). Wider pairs or a higher common mode did not help in trials (more gate load on gp/gn).
*  - keepers lv 0.5u/0.75u at l=0.13u: a third of inv_2's drive.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuit computes them from w and ng.
* Wire loads: kit cparasitic estimates of the internal routes (2-3 fF a node).
* Current at tt: 0.64 mA from VDDA; VDDD ~0.8 mA at 2.3 GHz into a buffer and 30 fF (bench
* cml2cmos_duty).

.subckt cml2cmos vdda vddd vss in_p in_n ib out
* bias diode: 20 uA, Vgs ~ 0.48 V
xmb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
* 1. input followers, ~46 uA each
xe1p vdda in_p ap vss npn13G2 Nx=1
xe1n vdda in_n an vss npn13G2 Nx=1
xr1p ap vss vss rhigh w=1u l=33u
xr1n an vss vss rhigh w=1u l=33u
* 2. gain pair: 2767 ohm loads, 5208 ohm tail, 0.75 V a side; op rises with in_p
xgp on ap tg vss npn13G2 Nx=1
xgn op an tg vss npn13G2 Nx=1
xrgp vdda op vss rppd w=1u l=10.5u
xrgn vdda on vss rppd w=1u l=10.5u
xrt tg vss vss rppd w=1u l=20u
xwop op vss cparasitic c=2f
xwon on vss cparasitic c=2f
* 3. followers and level shift: 100 uA through 12.9 kohm, bypassed by 55 fF
xe2p vdda op ep vss npn13G2 Nx=1
xe2n vdda on en vss npn13G2 Nx=1
xrsp ep gp vss rppd w=1u l=50u
xrsn en gn vss rppd w=1u l=50u
xcsp ep gp cap_cmim w=6u l=6u
xcsn en gn cap_cmim w=6u l=6u
xmsp gp ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5
xmsn gn ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=5
xwgp gp vss cparasitic c=3f
xwgn gn vss cparasitic c=3f
* 4. comparator A: da rises with in_p
xa1 ma gp ta vss sg13_lv_nmos w=3u l=0.13u ng=2
xa2 da gn ta vss sg13_lv_nmos w=3u l=0.13u ng=2
xa3 ma ma vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xa4 da ma vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xat ta ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16
*    comparator B: db rises with in_n
xb1 mb gn tb vss sg13_lv_nmos w=3u l=0.13u ng=2
xb2 db gp tb vss sg13_lv_nmos w=3u l=0.13u ng=2
xb3 mb mb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xb4 db mb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xbt tb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16
xwda da vss cparasitic c=2f
xwdb db vss cparasitic c=2f
*    inverters (xa falls with in_p, xb rises with in_p) and weak cross-coupled keepers
xia xa da vddd vss sg13g2_inv_2
xib xb db vddd vss sg13g2_inv_2
xkan xb xa vss vss sg13_lv_nmos w=0.5u l=0.13u
xkap xb xa vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xkbn xa xb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkbp xa xb vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xwxa xa vss cparasitic c=2f
xwxb xb vss cparasitic c=2f
* 5. output (inverts xa: rises with in_p) and its dummy on xb
xoa out xa vddd vss sg13g2_inv_8
xob outd xb vddd vss sg13g2_inv_8
.ends cml2cmos
