* vwin: window comparators on Vctrl. vc_hi = Vctrl above 1.8 V (released below 1.77 V),
* vc_lo = Vctrl below 1.0 V (released above 1.03 V); outputs 1.2 V CMOS (VDDD).
*
* Thresholds: the bias current ib (20 uA = vbg/60k, rppd) flows into a string of rppd of the
* same width, so every tap is vbg times a ratio of rppd (1.5 * vbg = 1.8 V at the top, 1.0 V,
* 1.77 V and 1.03 V at the taps): the rppd spread and its temperature slope cancel, and the
* thresholds carry only vbg's +-0.6 %. The string hangs off vbg through ib because this block
* has no vbg or VREG port; it does not use VREG, which follows vbg too but moves with load and
* ripple. ib's node is the string's top, 1.8 V, inside the bias output's 0.5-2.0 V range.
* Hysteresis: while an output is active, its comparator's reference is released from the
* assert tap to the release tap (1.5k, 30 mV of string): a resistor ratio, not a device offset.
* The release path is a 0.5 Mohm rhigh that always holds the reference on the release tap,
* and a transmission gate that overrides it towards the assert tap; the reference never floats
* (with two gates it floated while both were half on, and was dragged along with Vctrl).
* Vctrl sees two PMOS gates only (no DC current, about 50 fF).
* Comparators: PMOS pair (inputs 1.0 and 1.8 V, below VDDA - 1.3 V), NMOS mirror, NMOS gain
* stage, VDDA inverter; then an hv NMOS pulls a VDDD node down against a weak lv PMOS and a
* kit inverter restores a full 1.2 V edge (the level shift down to VDDD).
* VDDA current about 6 uA (the comparator bias branch 2.2 uA, two tails and two gain stages);
* ib itself comes from bias.
*
* Sizes cite the project's tables (build/tables, tt): "gmid_hvp L=2u 0.14uA/um -> gm/ID 11.8"
* is the hv pmos row at that length and current density.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng. Wire loads: estimates of the block's own routing (kit cparasitic).

.subckt vwin vdda vddd vss vctrl ib vc_hi vc_lo

* ---- threshold string (rppd w=1u: 256.9 ohm/um plus 70 ohm of heads, tables res_sheet):
*      ib (1.80 V) -1.50k- h2 (1.77 V) -36.99k- l2 (1.03 V) -1.50k- l1 (1.00 V) -50.01k- vss
xrs1 ib h2 vss rppd w=1u l=5.57u
xrs2 h2 l2 vss rppd w=1u l=143.7u
xrs3 l2 l1 vss rppd w=1u l=5.57u
xrs4 l1 vss vss rppd w=1u l=194.4u

* ---- comparator bias: PMOS diode Pb into rhigh 1.0 Mohm (w=0.5u: 1619 ohm/sq, tables
* res_sheet): about 2.2 uA, gmid_hvp L=2u 1.1uA/um -> Vsg 1.04 V; accuracy is not needed here
xpb pb pb vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xrb pb vss vss rhigh w=0.5u l=308u

* ---- hi comparator: o3h high when Vctrl > refh
xch vdda vss vctrl refh pb o2h o3h vwin_cmp
* reference: rhigh 0.5 Mohm holds refh on h2 (1.77 V); while vc_hi is low (o2h high, o3h low)
* the gate (W=1u L=0.45u each) pulls it to ib (1.80 V): 60 nA through the rhigh, 1 mV on it
xth1 ib o2h refh vss sg13_hv_nmos w=1u l=0.45u ng=1
xth2 ib o3h refh vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrwh refh h2 vss rhigh w=0.5u l=154u
* level shift to VDDD: Nls (hv, gate at VDDA level) against the weak lv pull-up (W/L 0.3/4,
* about 1.5 uA from VDDD while Nls is on), then a kit inverter: vc_hi = o3h
xlsh lsh o3h vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpuh lsh vss vddd vddd sg13_lv_pmos w=0.3u l=4u ng=1
xih vc_hi lsh vddd vss sg13g2_inv_1

* ---- lo comparator: o3l high when Vctrl > refl; vc_lo = o2l
xcl vdda vss vctrl refl pb o2l o3l vwin_cmp
* reference: rhigh holds refl on l2 (1.03 V); while vc_lo is low (o3l high) the gate pulls it
* to l1 (1.00 V)
xtl1 l1 o3l refl vss sg13_hv_nmos w=1u l=0.45u ng=1
xtl2 l1 o2l refl vdda sg13_hv_pmos w=1u l=0.45u ng=1
xrwl refl l2 vss rhigh w=0.5u l=154u
xlsl lsl o2l vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xpul lsl vss vddd vddd sg13_lv_pmos w=0.3u l=4u ng=1
xil vc_lo lsl vddd vss sg13g2_inv_1

* ---- wire loads (estimates): Vctrl to both comparators, the string taps to the gates
xcw1 vctrl vss cparasitic c=5f
xcw2 refh vss cparasitic c=3f
xcw3 refl vss cparasitic c=3f
.ends vwin

* One comparator: o1 high when inp > ref (PMOS pair, NMOS mirror), o2 low when inp > ref (NMOS
* gain stage against a 1.1 uA PMOS source), o3 = not o2 (VDDA inverter).
.subckt vwin_cmp vdda vss inp ref pb o2 o3
* tail 1.1 uA (half of Pb)
xmt tl pb vdda vdda sg13_hv_pmos w=1u l=2u ng=1
* pair W=4u L=2u at 0.55 uA: gmid_hvp L=2u 0.14uA/um -> gm/ID 11.8, Cgg 24 fF (Vctrl's load);
* wells on the tail
xm1 n1 inp tl tl sg13_hv_pmos w=4u l=2u ng=1
xm2 o1 ref tl tl sg13_hv_pmos w=4u l=2u ng=1
* mirror W=1u L=2u at 0.55 uA: gmid_hvn L=2u 0.55uA/um -> gm/ID 10.7
xn1 n1 n1 vss vss sg13_hv_nmos w=1u l=2u ng=1
xn2 o1 n1 vss vss sg13_hv_nmos w=1u l=2u ng=1
* gain stage: Ns (4x the mirror's W/L) against Ml (1.1 uA): o2 falls a few mV past balance
xms o2 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1
xml o2 pb vdda vdda sg13_hv_pmos w=1u l=2u ng=1
* VDDA inverter, minimum hv devices: o2 swings rail to rail, no static current
xip o3 o2 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1
xin o3 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcw1 o1 vss cparasitic c=2f
.ends vwin_cmp
