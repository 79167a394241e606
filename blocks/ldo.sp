* ------------------------------------------------------------------------------------------
* ldo: 2.2 V linear regulator for the VREG domain
* ------------------------------------------------------------------------------------------

.subckt ldo vdda vss vbg ib en vreg vmid

* ---- bias
* Take the cascode gate bias from ib (~1.8 V), never from vbg: kickback from nodes that follow
* VDDA into vbg (120 k at the bias) cost 8 dB of supply rejection.
* gm/ID: Ncb ~15, Nib 6.0 (gmid_hvn L=2u)
xncb ib ib nib vss sg13_hv_nmos w=32u l=1u ng=4
xnib nib nib vss vss sg13_hv_nmos w=8u l=2u ng=2

* ---- error amplifier
* tail, 22 uA
xnt tl nib vss vss sg13_hv_nmos w=8.8u l=2u ng=2

* pair
* gmid_hvn L=2u, 0.69 uA/um: gm/ID 9.9, gm 109 uS
xn1 c1 fb tl vss sg13_hv_nmos w=16u l=2u ng=4
xn2 c2 vbgf tl vss sg13_hv_nmos w=16u l=2u ng=4

* reference filter
* Filter vbg before the pair: the bias's noise set half of VREG's noise at 1-3 MHz, where the
* loop passes the ring's supply noise (blocks bench .noise, tt). No DC current, no drop.
* rhigh 1.6 M and cmim 5 pF: 20 kHz, tau 8 us, settled within the sequencer's 100 us
xrref vbg vbgf vss rhigh w=0.5u l=36u b=14
xcref vbgf vss cap_cmim w=58u l=58u

* pair cascodes
* Cascode the pair so vbg sees no VDDA ripple through the Cgd of N2.
xn1c d1 ib c1 vss sg13_hv_nmos w=16u l=1u ng=4
xn2c a ib c2 vss sg13_hv_nmos w=16u l=1u ng=4

* mirror to VDDA
* gmid_hvp L=2u, 0.46 uA/um: gm/ID 7.4
xp1 d1 d1 vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xp2 a d1 vdda vdda sg13_hv_pmos w=24u l=2u ng=4

* PI network
* Return it to VDDA, not vss, because a must follow VDDA.
* Rz 10.0 k: gm*Rz = 1.1, crossover 0.34-21 MHz over load and corners
* Cz 48.6 pF: zero 330 kHz, margin 54 deg at the lowest crossover, 51-83 deg elsewhere
xrz a az vss rppd w=1u l=38.7u
xcz vdda az cap_cmim w=180u l=180u

* ---- buffer
* follower, pole near 40 MHz
* gmid_hvp L=0.45u, 1.8 uA/um: gm 1.48 mS into the 5.5 pF pass gate
xmbuf bc a g g sg13_hv_pmos w=100u l=0.45u ng=10
* cascode, gate on VDDA
xmbc bd pbc bc bc sg13_hv_pmos w=100u l=0.45u ng=10
* enable switch, under 20 mV drop
xnsw bd enh vss vss sg13_hv_nmos w=40u l=0.45u ng=4

* buffer source, 180 uA
* 9x Ppb, gm/ID 5.3
xmbs g pb vdda vdda sg13_hv_pmos w=90u l=1u ng=18
xppb pb pb vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xcpb vdda pb cap_cmim w=30u l=30u
* Ppb current, cascoded
xnm2c pb ib nm2 vss sg13_hv_nmos w=20u l=0.45u ng=2
xnm2 nm2 nib vss vss sg13_hv_nmos w=8u l=2u ng=2

* cascode bias pbc
* VDDA - 2 Vsg, 1.24 V each
xpc1 pc1 pc1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xpc2 pbc pbc pc1 pc1 sg13_hv_pmos w=2u l=2u ng=1
xnpc pbc nib vss vss sg13_hv_nmos w=2u l=2u ng=1
xcpbc vdda pbc cap_cmim w=30u l=30u

* ---- pass device
* Refer a, g, pb, pbc and pcl to VDDA, so VDDA ripple leaves the Vsg and Vsd of M1 unchanged
* and M2 passes almost none of it.
* M1 gmid_hvp L=0.45u, 3.6 uA/um: gm/ID 6.1, vdsat 0.24 V; short L for the smallest gate
xmp n1 g vdda vdda sg13_hv_pmos w=2500u l=0.45u ng=250
* M2 cascode gmid_hvp L=0.45u, 1.5 uA/um: vdsat 0.18 V, both saturated at VDDA 3.135 V
xmpc vreg pcl n1 vdda sg13_hv_pmos w=6000u l=0.45u ng=600

* cascode bias pcl
* gmid_hvp L=2u, 4.2 uA/um: Vsg 1.42 V leaves M1 ~0.45 V; 9.6 pF holds pcl against the Cgd of M2
xppl pcl pcl vdda vdda sg13_hv_pmos w=4.8u l=2u ng=1
xnpl pcl nib vss vss sg13_hv_nmos w=8u l=2u ng=2
xcpl vdda pcl cap_cmim w=80u l=80u

* ---- output decoupling
* 300 pF, the dominant pole
xco vreg vss cap_cmim w=158u l=158u m=8

* ---- dividers
* feedback
* 50.04 k / 60.01 k: VREG 2.2 V from vbg 1.1996 V; Cff 0.29 pF cancels the fb gate pole
xrft vreg fb vss rppd w=1u l=194.5u
xrfb fb vss vss rppd w=1u l=233.3u
xcff vreg fb cap_cmim w=14u l=14u

* vmid
* 16.0 k / 28.0 k, 5 pF: 3 MHz
xrmt vreg vmid vss rppd w=1u l=62u
xrmb vmid vss vss rppd w=1u l=108.7u
xcm vmid vss cap_cmim w=58u l=58u

* ---- enable
* level shift
* weak Msu against Nen
xmsu enb vss vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1
xnen enb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpinv enh enb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xninv enh enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* off state
xpdis g enh vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1
* Hold a at VDDA while off: from a near the tail, M1 turned fully on at en and VREG overshot
* to VDDA for 3 us. From VDDA, a slews down and VREG rises at about 1 V/us.
xpa a enh vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
* VREG discharge, about 1 us
xnpd vreg enb vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* ---- wire loads
xcw1 g vss cparasitic c=50f
xcw2 a vss cparasitic c=5f
xcw3 fb vss cparasitic c=5f

* ---- operating point guesses
* Seed the first Newton pass (tt, 3.3 V, 4 mA): the kit's OSDI devices rarely converge from zero.
.nodeset v(vreg)=2.2 v(vmid)=1.4 v(fb)=1.2 v(a)=1.68 v(az)=1.68 v(d1)=2.41 v(tl)=0.35 v(g)=2.49
.nodeset v(ib)=1.85 v(nib)=0.92 v(c1)=0.92 v(c2)=0.92 v(vbgf)=1.2
.nodeset v(bc)=1.64 v(bd)=0.01 v(n1)=2.79 v(pcl)=1.87 v(pb)=2.31 v(pbc)=0.83 v(pc1)=2.06
.nodeset v(nm2)=1.0 v(enb)=0.0 v(enh)=3.3
.ends ldo
