* ------------------------------------------------------------------------------------------
* cp: cascoded current-steering charge pump with bleed and hold
* ------------------------------------------------------------------------------------------

.subckt cp vdda vddd vss up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl

* ---- code enables
* segment on: bit set, hold low
xhinv holdb hold vddd vss sg13g2_inv_1
xen3  en3 hold icp3 vddd vss sg13g2_nor2b_1
xen2  en2 hold icp2 vddd vss sg13g2_nor2b_1
xen1  en1 hold icp1 vddd vss sg13g2_nor2b_1
xen0  en0 hold icp0 vddd vss sg13g2_nor2b_1
xbh   ebh bleed1 bleed0 vddd vss sg13g2_or2_1

* ---- reference leg
* Icp = (7 + code) x 11.43 uA, 4 fingers of ib/7 a code unit (bench cp_dc)

* 7 fingers and their switches
* Give the reference the same switch, gate tied on, so every finger sees the same source drop.
* unit gmid_hvn L=2u, 1.43 uA/um: gm/ID 7.6, vdsat 0.22 V; long L for matching and flicker
xrsw  rs   vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=7
xrsrc rc   ib   rs   vss sg13_hv_nmos w=2u l=2u m=7

* steering replica and cascode, 1/8
* the fingers' Vds (0.43 V) equals the DN DAC's
xrst  rd   vddd rc   vss sg13_lv_nmos w=1.5u l=0.13u m=1
xrcas ib   vbnc rd   vss sg13_hv_nmos w=2u l=0.45u m=1

* ---- DN DAC
* base 28 fingers, then 4/8/16/32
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

* steering switches
* Steer the current between vctrl and the dump, never switch the source, and put the lv switch
* under the hv cascode, so its gate swing couples into the cascode source, not into vctrl.
* lv 8 x 1.5u, triode: 30 mV drop (gmid_lvn L=0.13u); small, so they turn in 30 ps
xdon  nd   dn_on  cn vss sg13_lv_nmos w=1.5u l=0.13u m=8
xdoff ndd  dn_off cn vss sg13_lv_nmos w=1.5u l=0.13u m=8

* cascodes
* gmid_hvn L=0.45u, 10 uA/um: gm/ID 7.4, vdsat 0.23 V; saturated for vctrl down to 0.7 V
xdcon vctrl vbnc nd  vss sg13_hv_nmos w=2u l=0.45u m=8
xdcof vdda  vbnc ndd vss sg13_hv_nmos w=2u l=0.45u m=8

* ---- replica DAC
* DN DAC at 1/4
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

* ---- PMOS cascode-diode
* 50 fingers with switch replica and cascode
* Keep the finger small: cp is the switching node, and its charge moves with every pulse.
* gmid_hvp L=1u, 0.8-2.5 uA/um: gm/ID 7.8-4.8, vdsat 0.19-0.28 V
xpdsr pcd  vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=50
xpdst pdd  vlo  pcd  vdda sg13_lv_pmos w=1u l=0.13u m=2
xpdcs vbp  vbpc pdd  vdda sg13_hv_pmos w=3u l=0.45u m=2

* ---- UP source
* 200 fingers, 4x the diode
* UP and DN track over vctrl 0.9-1.9 V within 1% (bench cp_dc)
xusrc cp   vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=200

* steering switches
* Keep them at 8 um: the charge per pulse grows with width (12 um gave +9 fC a cycle at tt),
* and less starves the source at code 15. Triode at Vsg 0.75 V (gmid_lvp L=0.13u)
xuon  pu   gon  cp   vdda sg13_lv_pmos w=1u l=0.13u m=8
xuoff pud  goff cp   vdda sg13_lv_pmos w=1u l=0.13u m=8

* cascodes
* gmid_hvp L=0.45u, 6.7 uA/um: gm/ID 4.6, vdsat 0.31 V; vctrl up to 1.9 V at VDDA 3.135 V
xucon vctrl vbpc pu  vdda sg13_hv_pmos w=3u l=0.45u m=8
xucof vss   vbpc pud vdda sg13_hv_pmos w=3u l=0.45u m=8

* ---- keep-alive
* Run 2% of Icp through each vctrl-branch cascode, so its source settles to the same idle level
* every cycle. UP and DN cancel at vctrl to 0.4 fC a cycle.
xuka  pu   vbp  vdda vdda sg13_hv_pmos w=0.5u l=1u m=4
xdkas dks  vddd vss  vss sg13_lv_nmos w=0.5u l=0.13u m=4
xdka  nd   nbd  dks  vss sg13_hv_nmos w=1u l=4u m=4

* ---- bleed
* 1, 2, 4 sinks of 0.5% Icp
* gmid_hvn L=4u, 0.4-1.25 uA/um: gm/ID 9-6; long L for a flat current and low flicker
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

* ---- cascode and switch biases
* vbpc
* Rpc 31.5 k (res_sheet) and one UP cascode unit: pu = VDDA - 0.63 V
xbn1  bn1  vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=7
xbn1s vbpc ib   bn1  vss sg13_hv_nmos w=2u l=2u m=7
xrpc  vdda ppc  vss  rppd w=1u l=120u
xpbc  vbpc vbpc ppc  vdda sg13_hv_pmos w=3u l=0.45u m=1

* vbnc
* Rnc 21.6 k under one DN cascode unit: nd = 0.45 V
xrpc2 vdda ppc2 vss  rppd w=1u l=120u
xpbc2 vbnc vbpc ppc2 vdda sg13_hv_pmos w=3u l=0.45u m=1
xnbc  vbnc vbnc nnc  vss sg13_hv_nmos w=2u l=0.45u m=1
xrnc  nnc  vss  vss  rppd w=1u l=84u

* vlo
* Hold vlo at VDDA - 1.1 V, so the lv PMOS switches and keepers never see more than 1.1 V.
* 22.9 uA through 48.9 k (res_sheet); ib*R tracks over the corners
xbn2  bn2  vddd vss  vss sg13_lv_nmos w=1u l=0.13u m=8
xbn2s vlo  ib   bn2  vss sg13_hv_nmos w=2u l=2u m=8
xrlo  vdda vlo  vss  rppd w=0.5u l=96u

* bias decoupling
* against edges through Cgs, Cgd
xclo  vdda vlo  cap_cmim w=20u l=20u
xcbpc vdda vbpc cap_cmim w=20u l=20u
xcbnc vbnc vss  cap_cmim w=20u l=20u
xcbp  vdda vbp  cap_cmim w=20u l=20u
xcbn  ib   vss  cap_cmim w=20u l=20u

* ---- switch drive
* Drive each dump switch one gate after its vctrl switch at both edges: the charge a source
* stores in the gap goes to the dump, and the charge per pulse stays Icp times the pulse width.
* Net charge at zero phase error +1.5/-0.6/+4.2 fC a cycle (tt/slow/fast, bench cp_pulse).

* DN drive
* Keep the NOR2: its slow rise lengthens dn_on, so the DN charge per pulse equals the UP's at tt
* (buf_2 alone left UP 37 ps ahead).
xdna  da   dn  vddd vss sg13g2_buf_2
xdnr  dnr  da da vddd vss sg13g2_nor2_2
xdbon dn_on dnr vddd vss sg13g2_inv_2
xdbof dn_off dn_on vddd vss sg13g2_inv_2

* UP drive
* inv_8: 183 fF in 40 ps
xupa  ua   up  vddd vss sg13g2_buf_2
xups1 s1   ua  vddd vss sg13g2_inv_8
xups2 s2   s1  vddd vss sg13g2_inv_8

* complement loads
* match the detector's loads
xupd  upbx upb vddd vss sg13g2_inv_1
xdnd  dnbx dnb vddd vss sg13g2_inv_1

* UP latch
* The UP latch may power up in either state; hold puts it in its dump state.
* coupling 183 fF against ~35 fF a node: a 1.0 V step from a 1.2 V edge
xcc1  s1 gon  cap_cmim w=11u l=11u
xcc2  s2 goff cap_cmim w=11u l=11u
* keepers: the coupled edge wins in 30 ps, and they hold the high node against 3 uA
xpk1  gon  goff vdda vdda sg13_lv_pmos w=0.5u l=0.3u
xpk2  goff gon  vdda vdda sg13_lv_pmos w=0.5u l=0.3u
* pull-downs: rhigh 356 k (res_sheet), 3 uA, 70 ns, far longer than any pulse
xrk1  gon  vlo  vss rhigh w=0.5u l=110u
xrk2  goff vlo  vss rhigh w=0.5u l=110u
* hold reset, hv gate swing
xpkr  gon  holdb_h vdda vdda sg13_hv_pmos w=0.5u l=0.45u

* ---- hold
* level shift to VDDA
xhl1  holdb_h hold  vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xhl2  hold_h  holdb vss vss sg13_hv_nmos w=2u l=0.45u ng=2
xhp1  holdb_h hold_h  vdda vdda sg13_hv_pmos w=0.5u l=2u
xhp2  hold_h  holdb_h vdda vdda sg13_hv_pmos w=0.5u l=2u

* vctrl to vmid
* ~1.5 k at 1.4 V: the 62 pF filter settles on vmid in 1 us
xtgn  vctrl hold_h  vmid vss  sg13_hv_nmos w=4u l=0.45u
xtgp  vctrl holdb_h vmid vdda sg13_hv_pmos w=8u l=0.45u

* ---- wire loads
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
