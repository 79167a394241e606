* cp: cascoded current-steering charge pump on VDDA, with bleed and hold.
*
* Icp = (7 + code) * 11.43 uA = 80 ... 251 uA for icp<3:0> = code (the table 80 + 11.33*code to
* 1 %, cp_dc), scaled from ib (20 uA from bias = vbg/R_rppd, sunk here into 7 unit fingers). One unit
* finger of the NMOS DAC carries ib/7 = 2.857 uA; Icp is 4 fingers per code unit.
*
* DN: NMOS DAC (base 28 fingers + 4/8/16/32 switched by icp<3:0>) -> node cn -> two lv NMOS
*   triode switches (gates at VDDD levels) -> two hv NMOS cascodes (gate vbnc) -> vctrl / VDDA.
* UP: a replica of the DAC at 1/4 scale pulls Icp/4 from a PMOS cascode-diode (50 fingers); the UP
*   source is 200 of the same fingers (4x) -> node cp -> two lv PMOS triode switches (gates swing
*   between vlo = VDDA - 1.1 V and VDDA) -> two hv PMOS cascodes (gate vbpc) -> vctrl / VSS.
*   DN and UP currents come from the same DAC code at the same vbn, and the cascodes fix every
*   source's Vds, so UP/DN track over vctrl = 0.9-1.9 V (DC mismatch < 1 %, cp_dc).
* Steering: the sources never switch; each pulse only moves the current between the vctrl branch
*   and the dump branch. The lv switches sit under the hv cascodes, so their gate swing couples
*   into the cascode sources, not into vctrl; only lv devices switch, so a switch turns in tens of
*   ps at 1.2 V. The vctrl-branch cascodes carry a keep-alive of 2 % of Icp each (UP into pu, DN
*   out of nd; the two cancel at vctrl to 0.4 fC a cycle, 45 nA) so that their sources settle to the same
*   idle level every cycle (no memory of the last pulse).
* UP switch drive: VDDD pulses are coupled by two 183 fF cap_cmim into a latch of weak lv PMOS
*   keepers (to VDDA) and rhigh pull-downs (to vlo): the kit buffers give the edges, the latch
*   holds the level for any pulse length. In each pair the dump switch follows the vctrl switch
*   by one gate at both edges: at turn-on both conduct for a moment, at turn-off the vctrl switch
*   opens first and the charge the source stores on cp (or draws from cn) in that gap goes to the
*   dump, not to vctrl. This keeps the charge per pulse at Icp times the detector pulse width:
*   at zero phase error the net charge is +1.5 / -0.6 / +4.2 fC a cycle (tt / slow / fast, code
*   7, benches/cp_pulse.sp), 9 / -4 / 23 ps of Icp.
* Bleed (R9): a constant sink from vctrl of (1 + 2*b0 + 4*b1) x 0.5 % of Icp when bleed<1:0> != 0
*   (1.5 / 2.5 / 3.5 %), from 7 PMOS fingers (3.5 % of Icp) into an NMOS diode and its mirrors.
* hold (VDDD, high = hold): disables every DAC segment and the replica (so UP, DN, keep-alives and
*   bleed all stop), resets the UP latch to dump, and closes an hv transmission gate vctrl-vmid.
*   vmid sees only that switch (no DC otherwise). The UP latch may power up in either state;
*   hold (set by the sequencer during band search) puts it in its dump state.
*
* Sizes cite the project's tables (build/tables, tt), e.g. "gmid_hvn L=2u 1.43uA/um -> gm/ID 7.6"
* is the hv nmos row at that length and current density. The tables hold no kit standard-cell
* delays: the drive cells are sized from this block's own bench (benches/cp_pulse.sp).
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w and
* ng (each m-copy gets its own junctions: no sharing assumed). Wire loads: estimates of this
* block's own routing (kit cparasitic); the DAC arrays make cn, cp, ib and vbp the long nets.
* Capacitor area (cap_cmim): 5 x 20x20 um bias decoupling, 2 x 11x11 um coupling: 0.0022 mm^2.

.subckt cp vdda vddd vss up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl

* ---- code enables (VDDD kit cells): a segment conducts when its bit is set and hold is low
xhinv holdb hold vddd vss sg13g2_inv_1
xen3  en3 hold icp3 vddd vss sg13g2_nor2b_1
xen2  en2 hold icp2 vddd vss sg13g2_nor2b_1
xen1  en1 hold icp1 vddd vss sg13g2_nor2b_1
xen0  en0 hold icp0 vddd vss sg13g2_nor2b_1
xbh   ebh bleed1 bleed0 vddd vss sg13g2_or2_1

* ---- reference leg: ib (20 uA) into 7 unit fingers, cascode-diode (vbn = the ib node, 0.85 V)
* unit finger: hv nmos W=2u L=2u at 2.857 uA: gmid_hvn L=2u 1.43uA/um -> gm/ID 7.6, vdsat 0.22 V;
*   long L for matching and flicker noise, strong-ish inversion for low current noise
* segment switch (lv nmos W=1u, Vgs 1.2 V, triode): a few mV at 2.857 uA; the reference carries the
*   same switch, gate tied on, so every finger sees the same source drop
* steering-switch replica (lv, on) and cascode: 1/8 of the DN ones, the DN current density at
*   mid code (160 uA / 8), so the fingers' Vds (0.43 V) equals the DN DAC's
xrsw  rs   vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=7
xrsrc rc   ib   rs   vss sg13_hv_nmos w=2u l=2u m=7
xrst  rd   vddd rc   vss sg13_lv_nmos w=1.5u l=0.13u m=1
xrcas ib   vbnc rd   vss sg13_hv_nmos w=2u l=0.45u m=1

* ---- DN DAC: base 28 fingers (80 uA) + 4/8/16/32 fingers (11.43 uA per code unit)
xdswb dsb  holdb vss vss sg13_lv_nmos w=1u l=0.13u m=28
xdsrb cn   ib    dsb vss sg13_hv_nmos w=2u l=2u m=28
xdsw0 ds0  en0   vss vss sg13_lv_nmos w=1u l=0.13u m=4
xdsr0 cn   ib    ds0 vss sg13_hv_nmos w=2u l=2u m=4
xdsw1 ds1  en1   vss vss sg13_lv_nmos w=1u l=0.13u m=8
xdsr1 cn   ib    ds1 vss sg13_hv_nmos w=2u l=2u m=8
xdsw2 ds2  en2   vss vss sg13_lv_nmos w=1u l=0.13u m=16
xdsr2 cn   ib    ds2 vss sg13_hv_nmos w=2u l=2u m=16
xdsw3 ds3  en3   vss vss sg13_lv_nmos w=1u l=0.13u m=32
xdsr3 cn   ib    ds3 vss sg13_hv_nmos w=2u l=2u m=32
* steering switches: lv nmos 8 x 1.5u, triode at Vgs = 1.2 - 0.43 V (lvn L=0.13u: 13 uA/um at
*   160 uA is gm/ID 12 in saturation; in triode the drop is 30 mV): small, so the NOR/inverter
*   drive turns them in 30 ps
xdon  nd   dn_on  cn vss sg13_lv_nmos w=1.5u l=0.13u m=8
xdoff ndd  dn_off cn vss sg13_lv_nmos w=1.5u l=0.13u m=8
* cascodes: hv nmos 8 x 2u L=0.45u, 10 uA/um at 160 uA: gmid_hvn L=0.45u -> gm/ID 7.4, vdsat
*   0.23 V; nd sits at 20uA*Rnc = 0.45 V, so vctrl down to 0.7 V keeps them saturated
xdcon vctrl vbnc nd  vss sg13_hv_nmos w=2u l=0.45u m=8
xdcof vdda  vbnc ndd vss sg13_hv_nmos w=2u l=0.45u m=8

* ---- replica DAC: the DN DAC at 1/4 (7 + 1/2/4/8 fingers), pulls Ir = Icp/4 from the PMOS diode
xqswb qsb  holdb vss vss sg13_lv_nmos w=1u l=0.13u m=7
xqsrb qn   ib    qsb vss sg13_hv_nmos w=2u l=2u m=7
xqsw0 qs0  en0   vss vss sg13_lv_nmos w=1u l=0.13u m=1
xqsr0 qn   ib    qs0 vss sg13_hv_nmos w=2u l=2u m=1
xqsw1 qs1  en1   vss vss sg13_lv_nmos w=1u l=0.13u m=2
xqsr1 qn   ib    qs1 vss sg13_hv_nmos w=2u l=2u m=2
xqsw2 qs2  en2   vss vss sg13_lv_nmos w=1u l=0.13u m=4
xqsr2 qn   ib    qs2 vss sg13_hv_nmos w=2u l=2u m=4
xqsw3 qs3  en3   vss vss sg13_lv_nmos w=1u l=0.13u m=8
xqsr3 qn   ib    qs3 vss sg13_hv_nmos w=2u l=2u m=8
xqst  qd   vddd  qn  vss sg13_lv_nmos w=1.5u l=0.13u m=2
xqcas vbp  vbnc  qd  vss sg13_hv_nmos w=2u l=0.45u m=2

* ---- PMOS cascode-diode: 50 unit fingers carry Ir (vbp = the cascode's drain)
* unit finger: hv pmos W=0.5u L=1u, Icp/200 = 0.4-1.25 uA: gmid_hvp L=1u 0.8-2.5uA/um -> gm/ID
*   7.8-4.8, vdsat 0.19-0.28 V; short and narrow so that node cp carries little capacitance
*   (the switching node: its charge moves with every pulse), 0.63 V of Vsd available
* switch replica (lv pmos, gate at vlo = the UP switch's on level) and cascode: 1/4 of UP's
xpdsr pcd  vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=50
xpdst pdd  vlo  pcd  vdda sg13_lv_pmos w=1u l=0.13u m=2
xpdcs vbp  vbpc pdd  vdda sg13_hv_pmos w=3u l=0.45u m=2

* ---- UP source: 200 fingers = 4 x the diode
xusrc cp   vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=200
* steering switches: lv pmos 8 x 1u, triode at Vsg = cp - vlo = 0.75 V (lvp L=0.13u: 20 uA/um at
*   160 uA is gm/ID 7.6 in saturation); 8 um, not more: the charge per pulse grows with this
*   width (12 um gave +9 fC per cycle at tt), and less starves the source at code 15
xuon  pu   gon  cp   vdda sg13_lv_pmos w=1u l=0.13u m=8
xuoff pud  goff cp   vdda sg13_lv_pmos w=1u l=0.13u m=8
* cascodes: hv pmos 8 x 3u L=0.45u, 6.7 uA/um at 160 uA: gmid_hvp L=0.45u -> gm/ID 4.6, vdsat
*   0.31 V; pu sits at VDDA - 20uA*Rpc = VDDA - 0.63 V: vctrl up to 1.9 V at VDDA 3.135 V
xucon vctrl vbpc pu  vdda sg13_hv_pmos w=3u l=0.45u m=8
xucof vss   vbpc pud vdda sg13_hv_pmos w=3u l=0.45u m=8

* ---- keep-alive, 2 % of Icp through each vctrl-branch cascode: UP 4 fingers into pu, DN 4 units
*   of the bleed mirror out of nd
xuka  pu   vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=4
xdkas dks  vddd vss  vss sg13_lv_nmos w=0.5u l=0.13u m=4
xdka  nd   nbd  dks  vss sg13_hv_nmos w=1u l=4u m=4

* ---- bleed: 7 PMOS fingers (3.5 % of Icp) into an NMOS diode of 7 units (0.5 % each); sinks of
*   1, 2 and 4 units switched by (b1|b0), b0, b1
* unit: hv nmos W=1u L=4u at 0.06-1.25 uA: gmid_hvn L=4u 0.4-1.25uA/um -> gm/ID 9-6; long L for
*   a flat current over the window (gain 400) and low flicker noise (the bleed is on all the time)
xbsrc bp1  vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=7
xbcas nbd  vbpc bp1  vdda sg13_hv_pmos w=1u l=0.45u m=1
xbdsw bds  vddd vss  vss sg13_lv_nmos w=0.5u l=0.13u m=7
xbdia nbd  nbd  bds  vss sg13_hv_nmos w=1u l=4u m=7
xbsh  bsh  ebh  vss  vss sg13_lv_nmos w=0.5u l=0.13u m=1
xbkh  vctrl nbd bsh  vss sg13_hv_nmos w=1u l=4u m=1
xbs0  bs0  bleed0 vss vss sg13_lv_nmos w=0.5u l=0.13u m=2
xbk0  vctrl nbd bs0  vss sg13_hv_nmos w=1u l=4u m=2
xbs1  bs1  bleed1 vss vss sg13_lv_nmos w=0.5u l=0.13u m=4
xbk1  vctrl nbd bs1  vss sg13_hv_nmos w=1u l=4u m=4

* ---- cascode and switch-level biases (currents from vbn fingers, levels from rppd * ib)
* vbpc: 7 fingers (20 uA) through Rpc (31.5k: rppd w=1u 256.9 ohm/um + 70 ohm heads, tables
*   res_sheet) and one UP cascode unit as a diode at the UP's mid-code density: pu = VDDA - 0.63 V
xbn1  bn1  vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=7
xbn1s vbpc ib   bn1  vss sg13_hv_nmos w=2u l=2u m=7
xrpc  vdda ppc  vss  rppd w=1u l=120u
xpbc  vbpc vbpc ppc  vdda sg13_hv_pmos w=3u l=0.45u m=1
* vbnc: the same 20 uA copied into one DN cascode unit over Rnc (21.6k): nd = 0.45 V
xrpc2 vdda ppc2 vss  rppd w=1u l=120u
xpbc2 vbnc vbpc ppc2 vdda sg13_hv_pmos w=3u l=0.45u m=1
xnbc  vbnc vbnc nnc  vss sg13_hv_nmos w=2u l=0.45u m=1
xrnc  nnc  vss  vss  rppd w=1u l=84u
* vlo = VDDA - 1.1 V: 8 fingers (22.9 uA) through 48.9k (rppd w=0.5u 253.9 ohm/sq): the lv PMOS
*   switches and keepers see at most 1.1 V (and their gate-well 1.1 V); ib*R tracks over corners
xbn2  bn2  vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=8
xbn2s vlo  ib   bn2  vss sg13_hv_nmos w=2u l=2u m=8
xrlo  vdda vlo  vss  rppd w=0.5u l=96u
* decoupling (cap_cmim 20x20 um, 0.6 pF each): vlo, vbpc, vbp to VDDA; vbnc, vbn to VSS; the
*   switching edges couple into these through Cgs/Cgd
xclo  vdda vlo  cap_cmim w=20u l=20u
xcbpc vdda vbpc cap_cmim w=20u l=20u
xcbnc vbnc vss  cap_cmim w=20u l=20u
xcbp  vdda vbp  cap_cmim w=20u l=20u
xcbn  ib   vss  cap_cmim w=20u l=20u

* ---- DN switch drive (VDDD): dn_on from dn; dn_off = its inverse one stage later, so the
*   vctrl switch closes before the dump opens and opens before the dump closes (the dump then
*   refills cn). The NOR2 (both inputs dn) lengthens dn_on by its slow rise: with it the DN
*   charge per pulse equals the UP's at tt (buf_2 alone left UP 37 ps ahead)
xdna  da   dn  vddd vss sg13g2_buf_2
xdnr  dnr  da da vddd vss sg13g2_nor2_2
xdbon dn_on dnr vddd vss sg13g2_inv_2
xdbof dn_off dn_on vddd vss sg13g2_inv_2
* ---- UP switch drive: s1 ~ !up (to gon), s2 = its inverse one stage later (to goff); inv_8 to
*   drive the 183 fF coupling capacitors in 40 ps
xupa  ua   up  vddd vss sg13g2_buf_2
xups1 s1   ua  vddd vss sg13g2_inv_8
xups2 s2   s1  vddd vss sg13g2_inv_8
* upb and dnb: the detector's complements, loaded like the true outputs' first gate so that the
*   detector sees matched loads (the drive takes both edges from up and dn alone)
xupd  upbx upb vddd vss sg13g2_inv_1
xdnd  dnbx dnb vddd vss sg13g2_inv_1
* coupling into the VDDA-referenced latch: 11x11 um cap_cmim (183 fF) against about 35 fF on each
*   latch node (switch gate 8 um lv, keeper, rhigh): a 1.0 V step from a 1.2 V edge
xcc1  s1 gon  cap_cmim w=11u l=11u
xcc2  s2 goff cap_cmim w=11u l=11u
* keepers: lv pmos W=0.5u L=0.3u, weak (the coupled edge wins in its first 30 ps), strong enough
*   to hold the high node against its pull-down (3 uA)
xpk1  gon  goff vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xpk2  goff gon  vdda vdda sg13_lv_pmos w=0.5u l=0.3u
* pull-downs to vlo: rhigh w=0.5u l=110u = 356k (1619 ohm/sq, tables res_sheet): hold the low node
*   at vlo; 3 uA static; time constant 70 ns, far longer than any pulse
xrk1  gon  vlo  vss rhigh w=0.5u l=110u
xrk2  goff vlo  vss rhigh w=0.5u l=110u
* hold sets the latch to dump (gon high): hv pmos, its gate swings 0-VDDA
xpkr  gon  holdb_h vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* ---- hold: static level shifter to VDDA (cross-coupled hv pmos, hv nmos pull-downs at VDDD
*   gate drive) and the transmission gate vctrl - vmid (hv nmos 4u + hv pmos 8u, about 1.5 kOhm
*   at 1.4 V: the 62 pF filter settles on vmid's 10k divider in 1 us)
xhl1  holdb_h hold  vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xhl2  hold_h  holdb vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xhp1  holdb_h hold_h  vdda vdda sg13_hv_pmos w=0.5u l=2u
xhp2  hold_h  holdb_h vdda vdda sg13_hv_pmos w=0.5u l=2u
xtgn  vctrl hold_h  vmid vss  sg13_hv_nmos w=4u l=0.45u
xtgp  vctrl holdb_h vmid vdda sg13_hv_pmos w=8u l=0.45u

* ---- wire loads (estimates)
xw1  cn    vss cparasitic c=15f
xw2  cp    vss cparasitic c=15f
xw3  ib    vss cparasitic c=25f
xw4  vbp   vss cparasitic c=25f
xw5  gon   vss cparasitic c=4f
xw6  goff  vss cparasitic c=4f
xw7  s1    vss cparasitic c=4f
xw8  s2    vss cparasitic c=4f
xw9  dn_on vss cparasitic c=4f
xw10 dn_off vss cparasitic c=4f
xw11 nd    vss cparasitic c=2f
xw12 pu    vss cparasitic c=2f
xw13 vctrl vss cparasitic c=10f
.ends cp
