* ------------------------------------------------------------------------------------------
* cml2cmos: VDDA CML to VDDD CMOS converter
* ------------------------------------------------------------------------------------------

.subckt cml2cmos vdda vddd vss in_p in_n ib out

* bias diode
xmb ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* input followers
* rhigh 48.9 k (res_sheet), ~46 uA
* npn13G2 Nx=1 throughout: fT 130-220 GHz at 50-300 uA (npn_ft)
xe1p vdda in_p ap vss npn13G2 Nx=1
xe1n vdda in_n an vss npn13G2 Nx=1
xr1p ap vss vss rhigh w=1u l=33u
xr1n an vss vss rhigh w=1u l=33u

* gain pair
* Use a resistor tail: VDDA and Vbe move in opposite directions over the corners, and the high
* level stays at VDDA whatever the tail current.
* loads 2767 ohm, tail 5208 ohm (res_sheet): ~270 uA, 0.75 V a side, enough to switch the MOS
xgp on ap tg vss npn13G2 Nx=1
xgn op an tg vss npn13G2 Nx=1
xrgp vdda op vss rppd w=1u l=10.5u
xrgn vdda on vss rppd w=1u l=10.5u
xrt tg vss vss rppd w=1u l=20u
xwop op vss cparasitic c=2f
xwon on vss cparasitic c=2f

* followers and level shift
* 100 uA through rppd 12.9 k: 1.29 V that tracks, since ib is vbg over an rppd.
* 55 fF (cmim) against ~25 fF at gp: 0.7 of an edge passes at once, the rest within 1 ns
* sinks 10 uA/um (gmid_lvn L=1u: vdsat 0.22 V), near saturation at gp's 0.21 V slow low level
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

* comparator A, da rises with in_p
* pair 53 uA/um at balance (gmid_lvn L=0.13u: gm/ID ~7); mirror gm/ID ~5; tail 320 uA
* The tail drops into triode with one input high, so the comparators slew on less than
* 320 uA: that, not the bipolar front end, sets the ~190 ps delay (tt). Wider pairs or a higher
* common mode did not help in trials.
xa1 ma gp ta vss sg13_lv_nmos w=3u l=0.13u ng=2
xa2 da gn ta vss sg13_lv_nmos w=3u l=0.13u ng=2
xa3 ma ma vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xa4 da ma vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xat ta ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16

* comparator B, db rises with in_n
xb1 mb gn tb vss sg13_lv_nmos w=3u l=0.13u ng=2
xb2 db gp tb vss sg13_lv_nmos w=3u l=0.13u ng=2
xb3 mb mb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xb4 db mb vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xbt tb ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=16
xwda da vss cparasitic c=2f
xwdb db vss cparasitic c=2f

* inverters and keepers
* Cross-couple the two sides with keepers at a third of inv_2: each comparator alone has
* unequal rise and fall delays, and the pair acts on both edges at once, so the duty holds
* 45-55% over the corners (bench cml2cmos_duty).
xia xa da vddd vss sg13g2_inv_2
xib xb db vddd vss sg13g2_inv_2
xkan xb xa vss vss sg13_lv_nmos w=0.5u l=0.13u
xkap xb xa vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xkbn xa xb vss vss sg13_lv_nmos w=0.5u l=0.13u
xkbp xa xb vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xwxa xa vss cparasitic c=2f
xwxb xb vss cparasitic c=2f

* output and dummy
* dummy loads xb like xa
xoa out xa vddd vss sg13g2_inv_8
xob outd xb vddd vss sg13g2_inv_8
.ends cml2cmos
