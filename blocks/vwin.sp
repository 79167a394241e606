* ------------------------------------------------------------------------------------------
* vwin: window comparators on Vctrl
* ------------------------------------------------------------------------------------------

.subckt vwin vdda vddd vss vctrl ib vc_hi vc_lo

* ---- threshold string
* Hang the string on ib (vbg/60 k, rppd), not VREG, which moves with load and ripple: every tap
* is then vbg times an rppd ratio, and only the 0.6% of vbg remains.
* rppd w=1u, 256.9 ohm/um + 70 ohm heads (res_sheet)
*   tap    below      level
*   ib     1.50 k     1.80 V
*   h2     36.99 k    1.77 V
*   l2     1.50 k     1.03 V
*   l1     50.01 k    1.00 V
xrs1 ib h2 vss rppd w=1u l=5.57u
xrs2 h2 l2 vss rppd w=1u l=143.7u
xrs3 l2 l1 vss rppd w=1u l=5.57u
xrs4 l1 vss vss rppd w=1u l=194.4u

* ---- comparator bias
* rhigh 1.0 M (1619 ohm/sq, res_sheet): ~2.2 uA; gmid_hvp L=2u, 1.1 uA/um: Vsg 1.04 V
xpb pb pb vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xrb pb vss vss rhigh w=0.5u l=308u

* ---- hi comparator
xch vdda vss vctrl refh pb o2h o3h vwin_cmp

* hysteresis
* Hold refh on the release tap by an rhigh and pull it to the assert tap by a transmission gate
* while vc_hi is low, so the reference never floats: with two gates it floated while both were
* half on. The 30 mV of hysteresis is a resistor ratio, not a device offset.
* 0.5 M: 60 nA while the gate is on, 1 mV
xth1 ib o2h refh vss sg13_hv_nmos w=1u l=0.45u ng=1
xth2 ib o3h refh vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrwh refh h2 vss rhigh w=0.5u l=154u

* level shift to VDDD
* weak lv pull-up 0.3/4, ~1.5 uA
xlsh lsh o3h vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpuh lsh vss vddd vddd sg13_lv_pmos w=0.3u l=4u ng=1
xih vc_hi lsh vddd vss sg13g2_inv_1

* ---- lo comparator
xcl vdda vss vctrl refl pb o2l o3l vwin_cmp

* hysteresis
xtl1 l1 o3l refl vss sg13_hv_nmos w=1u l=0.45u ng=1
xtl2 l1 o2l refl vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrwl refl l2 vss rhigh w=0.5u l=154u

* level shift to VDDD
xlsl lsl o2l vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpul lsl vss vddd vddd sg13_lv_pmos w=0.3u l=4u ng=1
xil vc_lo lsl vddd vss sg13g2_inv_1

* ---- wire loads
xcw1 vctrl vss cparasitic c=5f
xcw2 refh vss cparasitic c=3f
xcw3 refl vss cparasitic c=3f
.ends vwin

* ---- vwin_cmp: one comparator, o2 low when inp > ref
.subckt vwin_cmp vdda vss inp ref pb o2 o3

* tail, 1.1 uA
xmt tl pb vdda vdda sg13_hv_pmos w=1u l=2u ng=1

* pair
* gmid_hvp L=2u, 0.14 uA/um: gm/ID 11.8, Cgg 24 fF on Vctrl
xm1 n1 inp tl tl sg13_hv_pmos w=4u l=2u ng=1
xm2 o1 ref tl tl sg13_hv_pmos w=4u l=2u ng=1

* mirror
* gmid_hvn L=2u, 0.55 uA/um: gm/ID 10.7
xn1 n1 n1 vss vss sg13_hv_nmos w=1u l=2u ng=1
xn2 o1 n1 vss vss sg13_hv_nmos w=1u l=2u ng=1

* gain stage
* Ns 4x the mirror W/L against 1.1 uA: o2 falls a few mV past balance
xms o2 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1
xml o2 pb vdda vdda sg13_hv_pmos w=1u l=2u ng=1

* VDDA inverter
xip o3 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xin o3 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* wire loads
xcw1 o1 vss cparasitic c=2f
.ends vwin_cmp
