* ldo: linear regulator VDDA -> VREG = 2.2 V (ring, band DAC, V-to-I), 0-9 mA; vmid = 1.4 V
*
* VREG = vbg * (1 + Rft/Rfb). Error amplifier (NMOS pair, PMOS mirror) with a PI network to
* VDDA, a PMOS follower buffer, and a cascoded hv PMOS pass device (M1 driven, M2 with its gate
* held a fixed Vsg below VDDA). The loop crosses over on the 300 pF output capacitor (the
* output is the dominant pole; the PI zero sits at or below the lowest crossover).
* Supply rejection: every node that steers the pass current (a, g, pb, pbc, pcl) is referred to
* VDDA, so a VDDA ripple leaves M1's Vsg and Vsd unchanged; M2 then passes almost no ripple.
* The amplifier's input pair is cascoded, so vbg (a high-impedance net at the bias) gets no
* ripple back from the amplifier.
* en (VDDD level, high = on): low pulls the pass gate to VDDA, cuts the buffer and discharges
* VREG to 0 V (Npd).
* vmid = VREG * 28/44 = 1.4 V (rppd, 44k in all), decoupled: gate-only loads (cp hold switch,
* v2i reference).
*
* Sizes cite the project's tables (build/tables, tt): "gmid_hvp L=0.45u 3.6uA/um -> gm/ID 6.1"
* is the hv pmos row at that length and current density.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng. Wire loads: estimates of the block's own routing (kit cparasitic).
* Quiescent (tt, no load): error amplifier 22 uA, buffer 180 uA, bias branches 45 uA, dividers
* 70 uA; ib (20 uA) comes from bias.
* Area of the capacitors: Co 0.20 mm^2 (8 x 158 x 158 um, 300 pF), Cz 0.032 mm^2, the rest
* 0.012 mm^2.

.subckt ldo vdda vss vbg ib en vreg vmid

* ---- bias: ib (20 uA from bias) into the diodes Ncb over Nib. nib (0.92 V) is the mirror
* reference: gmid_hvn L=2u 2.5uA/um -> gm/ID 6.0. ib itself (about 1.8 V, inside the bias
* output's 0.5-2.0 V) is the gate bias of the NMOS cascodes (Ncb W=32u L=1u: gm/ID about 15,
* plus its body effect). No cascode gate sits on vbg: kickback from nodes that follow VDDA
* into vbg (120k at the bias) cost 8 dB of VREG's supply rejection.
xncb ib ib nib vss sg13_hv_nmos w=32u l=1u ng=4
xnib nib nib vss vss sg13_hv_nmos w=8u l=2u ng=2

* ---- error amplifier (output a falls when fb falls below vbg: g falls, more pass current)
* tail 22 uA (1.1 x Nib)
xnt tl nib vss vss sg13_hv_nmos w=8.8u l=2u ng=2
* pair W=16u L=2u at 11 uA: gmid_hvn L=2u 0.69uA/um -> gm/ID 9.9, gm 109 uS
xn1 c1 fb tl vss sg13_hv_nmos w=16u l=2u ng=4
xn2 c2 vbg tl vss sg13_hv_nmos w=16u l=2u ng=4
* cascodes (gate ib, about 1.8 V): the pair's drains stay still, so vbg sees no VDDA ripple
* through N2's Cgd, and the amplifier's DC gain rises
xn1c d1 ib c1 vss sg13_hv_nmos w=16u l=1u ng=4
xn2c a ib c2 vss sg13_hv_nmos w=16u l=1u ng=4
* mirror to VDDA W=24u L=2u at 11 uA: gmid_hvp L=2u 0.46uA/um -> gm/ID 7.4 (a follows VDDA)
xp1 d1 d1 vdda vdda sg13_hv_pmos w=24u l=2u ng=4
xp2 a d1 vdda vdda sg13_hv_pmos w=24u l=2u ng=4
* PI network to VDDA (not to ground: a must follow VDDA). Rz = 10.0k (rppd) gives the loop's
* proportional gain gm*Rz = 1.1 (crossover 12-21 MHz at 9 mA, 0.34-0.88 MHz at no load over
* the corners); Cz = 48.6 pF (180 x 180 um) puts the PI zero at 330 kHz, at the lowest
* crossover (slow, no load: phase margin 54 deg; 51-83 deg elsewhere)
xrz a az vss rppd w=1u l=38.7u
xcz vdda az cap_cmim w=180u l=180u

* ---- buffer: PMOS follower a -> g (the pass gate, 5.5 pF): pole near 40 MHz
* Mbuf W=100u L=0.45u at 180 uA: gmid_hvp L=0.45u 1.8uA/um -> gm/ID 8.2, gm 1.48 mS
xmbuf bc a g g sg13_hv_pmos w=100u l=0.45u ng=10
* Mbc: cascode whose gate pbc follows VDDA, so that Mbuf's Vsd (g - bc) does not see ripple
xmbc bd pbc bc bc sg13_hv_pmos w=100u l=0.45u ng=10
* Nsw: enable switch in the buffer's ground path (on at en high); W=40u L=0.45u drops < 20 mV
xnsw bd enh vss vss sg13_hv_nmos w=40u l=0.45u ng=4
* Mbs: 180 uA = 9 x Ppb from VDDA into g; gmid_hvp L=1u 2uA/um -> gm/ID 5.3, Vsg 1.0 V
xmbs g pb vdda vdda sg13_hv_pmos w=90u l=1u ng=18
xppb pb pb vdda vdda sg13_hv_pmos w=10u l=1u ng=2
xcpb vdda pb cap_cmim w=30u l=30u
* Ppb's 20 uA: Nm2 (= Nib) cascoded by Nm2c (gate ib) so that it does not follow pb (VDDA)
xnm2c pb ib nm2 vss sg13_hv_nmos w=20u l=0.45u ng=2
xnm2 nm2 nib vss vss sg13_hv_nmos w=8u l=2u ng=2
* pbc = VDDA - 2 Vsg: Pc1, Pc2 W=2u L=2u at 5 uA (gmid_hvp L=2u 2.5uA/um -> Vsg 1.24 V)
xpc1 pc1 pc1 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xpc2 pbc pbc pc1 pc1 sg13_hv_pmos w=2u l=2u ng=1
xnpc pbc nib vss vss sg13_hv_nmos w=2u l=2u ng=1
xcpbc vdda pbc cap_cmim w=30u l=30u

* ---- pass device: M1 (driven) and M2 (cascode)
* M1 W=2500u L=0.45u at 9 mA: gmid_hvp L=0.45u 3.6uA/um -> gm/ID 6.1, Vsg 0.91, vdsat 0.24 V;
* short L for the smallest gate (5.5 pF) at this gm, the buffer pole sets the crossover
xmp n1 g vdda vdda sg13_hv_pmos w=2500u l=0.45u ng=250
* M2 W=6000u L=0.45u at 9 mA: gmid_hvp L=0.45u 1.5uA/um -> gm/ID 8.8, vdsat 0.18 V; M1 and M2
* share the 0.94 V of headroom at the slow corner (VDDA 3.135 V) with both saturated
xmpc vreg pcl n1 vdda sg13_hv_pmos w=6000u l=0.45u ng=600
* pcl = VDDA - Vsg(Ppl): Ppl W=4.8u L=2u at 20 uA (gmid_hvp L=2u 4.2uA/um -> Vsg 1.42 V),
* leaves M1 about 0.45 V of Vsd at 9 mA; 9.6 pF (80 x 80 um) holds pcl to VDDA against M2's Cgd
xppl pcl pcl vdda vdda sg13_hv_pmos w=4.8u l=2u ng=1
xnpl pcl nib vss vss sg13_hv_nmos w=8u l=2u ng=2
xcpl vdda pcl cap_cmim w=80u l=80u

* ---- output decoupling: 300 pF (8 x 158 x 158 um, tables cmim 1.5 fF/um^2), 0.20 mm^2
xco vreg vss cap_cmim w=158u l=158u m=8

* ---- feedback divider VREG -> fb = vbg: 50.04k / 60.01k rppd (20 uA): VREG = 2.2 V from the
* bias's vbg at tt (1.1996 V). Cff = 0.29 pF across the top resistor cancels the pole of fb's
* gate load (0.15 pF) near 40 MHz.
xrft vreg fb vss rppd w=1u l=194.5u
xrfb fb vss vss rppd w=1u l=233.3u
xcff vreg fb cap_cmim w=14u l=14u
* vmid divider: 16.0k / 28.0k rppd (50 uA), 5 pF (58 x 58 um): pole at 3 MHz
xrmt vreg vmid vss rppd w=1u l=62u
xrmb vmid vss vss rppd w=1u l=108.7u
xcm vmid vss cap_cmim w=58u l=58u

* ---- enable: en (VDDD) -> enb (VDDA level, high = off) -> enh (VDDA level, high = on)
* Msu: W/L = 0.5/20 pull-up (a few uA into Nen when on); Nen sees the 1.2 V gate drive
xmsu enb vss vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1
xnen enb en vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpinv enh enb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xninv enh enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
* Pdis: pass gate to VDDA when off; Npd: discharges VREG (300 pF) in about 1 us when off
xpdis g enh vdda vdda sg13_hv_pmos w=5u l=0.45u ng=1
* Pa: holds the amplifier's output a at VDDA when off. Without it a sits near the tail (fb = 0)
* and, at en, the buffer turns M1 fully on: VREG overshot to VDDA for 3 us. From a = VDDA the
* amplifier slews a down (22 uA into Cz) and VREG rises at about 1 V/us to 2.2 V.
xpa a enh vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
xnpd vreg enb vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* ---- wire loads (estimates): the pass gate line along M1, the amplifier's nodes
xcw1 g vss cparasitic c=50f
xcw2 a vss cparasitic c=5f
xcw3 fb vss cparasitic c=5f
* Starting guesses for the operating point (tt, VDDA 3.3 V, 4 mA, enabled). The kit's OSDI
* devices rarely converge from all-zero; these start ngspice's first Newton pass near the solution.
.nodeset v(vreg)=2.2 v(vmid)=1.4 v(fb)=1.2 v(a)=1.68 v(az)=1.68 v(d1)=2.41 v(tl)=0.35 v(g)=2.49
.nodeset v(ib)=1.85 v(nib)=0.92 v(c1)=0.92 v(c2)=0.92
.nodeset v(bc)=1.64 v(bd)=0.01 v(n1)=2.79 v(pcl)=1.87 v(pb)=2.31 v(pbc)=0.83 v(pc1)=2.06
.nodeset v(nm2)=1.0 v(enb)=0.0 v(enh)=3.3
.ends ldo
