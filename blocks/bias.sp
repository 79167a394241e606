* ------------------------------------------------------------------------------------------
* bias: npn13G2 bandgap and ten 20 uA reference currents
* ------------------------------------------------------------------------------------------

.subckt bias vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob

* ---- core
* Q1 and Q2
* 1x and 8x at 3.2 uA, dVbe 53.8 mV; selft=0, as 2.4 uW would add only 0.03 K
xq1 qa qa vss vss npn13G2 Nx=1 selft=0
xq2 qb2 qb2 vss vss npn13G2 Nx=1 selft=0 m=8

* R1 and R2
* R1 16.50 k (res_sheet); R2/R1 = 6.35 puts the vbg peak near 27 C (bench bias_tb)
xr1 qb qb2 vss rppd w=1u l=63.97u
xr2a qa vss vss rppd w=1u l=407.5u
xr2b qb vss vss rppd w=1u l=407.5u

* mirror branches, 10 uA each
* unit 2u/2u at 2 uA (gmid_hvp L=2u: gm/ID 5.2): low gm/ID, so pg ripple moves it little;
* cascode unit 1u/0.45u (gm/ID 7.7) for a small drain area
xma cma pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmca qa pcas cma vdda sg13_hv_pmos w=5u l=0.45u ng=2
xmb cmb pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmcb qb pcas cmb vdda sg13_hv_pmos w=5u l=0.45u ng=2

* vbg branch
xm3 cm3 pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmc3 vbg pcas cm3 vdda sg13_hv_pmos w=5u l=0.45u ng=2

* R3, 120.0 k
xr3 vbg vss vss rppd w=1u l=467u

* vbg filter
* 4.1 pF (cmim): 330 kHz with R3, against the cascode coupling
xcvbg vbg vss cap_cmim w=52u l=52u

* loop amplifier A1
xa1 vdda vss qa qb pg pcas ncas pg xa bias_ota

* gate decoupling
* Decouple pg and pcas to VDDA, not vss, so the mirror gates follow VDDA ripple (output PSRR).
* 10.8 pF and 1.35 pF; pg pole near 0.9 MHz, above the 0.09-0.27 MHz crossover
xcpg vdda pg cap_cmim w=85u l=85u
xcpc vdda pcas cap_cmim w=30u l=30u

* ---- cascode biases
* Mbb, one unit
* Leave Mbb without a cascode: pcas comes from this branch, and a cascode would lock both off.
xmbb ncas pg vdda vdda sg13_hv_pmos w=2u l=2u ng=1

* ncas, two diodes
* gmid_hvn L=2u, 0.67 uA/um: gm/ID 9.9, Vgs 0.75 V
xnc ncas ncas nb vss sg13_hv_nmos w=3u l=2u ng=1
xnb nb nb vss vss sg13_hv_nmos w=3u l=2u ng=1
xnb2 pcas nb vss vss sg13_hv_nmos w=3u l=2u ng=1

* pcas diode
* 4 uA/um (gmid_hvp L=2u): Vsg 1.41 V leaves the mirror 0.4 V of Vsd
xmpc pcas pcas vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* ---- start-up
* While Q1 is off, s rises and lifts A1's x and ncas, which pulls pg down at any VDDA ramp.

* Q1 copy and its cascode
* Cascode Qs to Vce ~1 V, under vce_max 1.6 V: with Vce near VDDA its weak avalanche made vbg
* follow VDDA (-35 dB at 1 kHz).
xqs qe qa vss vss npn13G2 Nx=1 selft=0
xnqc qsc ncas qe vss sg13_hv_nmos w=4u l=1u ng=1

* return mirror, 3.2 and 0.8 uA
* gmid_hvp L=2u, 1.6 uA/um: gm/ID 4.3
xpqs qsc qsc vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xpqs2 son qsc vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* s pull-down, ~3 uA
* Mi 4x Nson: ten times the Msu pull-up
xnson son son vss vss sg13_hv_nmos w=1u l=2u ng=1
xmi s son vss vss sg13_hv_nmos w=4u l=2u ng=1

* s pull-up, ~0.3 uA
* 0.5/40 at Vsg 3.3 V, deep in L
xmsu s vss vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1

* s clamp, ~2.3 V
* 0.3 uA a diode (gmid_hvn L=2u: gm/ID 13)
xnd1 s s s2 vss sg13_hv_nmos w=1u l=2u ng=1
xnd2 s2 s2 s1 vss sg13_hv_nmos w=1u l=2u ng=1
xnd3 s1 s1 vss vss sg13_hv_nmos w=1u l=2u ng=1

* followers, off once s is low
xmst vdda s2 xa vss sg13_hv_nmos w=1u l=1u ng=1
xmst2 vdda s ncas vss sg13_hv_nmos w=1u l=1u ng=1

* ---- outputs
* 10 units of pg, cascoded: 0.03% over 0.5-2.0 V. ib = 2 vbg/R3 follows the rppd spread, as
* the loop filter's R1 does.
xo1 o1 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc1 ib_ldo pcas o1 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo2 o2 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc2 ib_dac pcas o2 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo3 o3 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc3 ib_v2i pcas o3 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo4 o4 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc4 ib_cp pcas o4 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo5 o5 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc5 ib_vwin pcas o5 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo6 o6 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc6 ib_phmux pcas o6 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo7 o7 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc7 ib_presc pcas o7 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo8 o8 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc8 ib_div pcas o8 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo9 o9 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc9 ib_cnt pcas o9 vdda sg13_hv_pmos w=10u l=0.45u ng=2
xo10 o10 pg vdda vdda sg13_hv_pmos w=20u l=2u ng=10
xoc10 ib_ob pcas o10 vdda sg13_hv_pmos w=10u l=0.45u ng=2

* ---- wire loads
* Return pg and pcas to VDDA: their rails run over an n-well shield tied to VDDA.
xcw1 pg vdda cparasitic c=20f
xcw2 pcas vdda cparasitic c=20f
xcw3 vbg vss cparasitic c=5f
xcw4 qa vss cparasitic c=3f
xcw5 qb vss cparasitic c=3f
xcw6 s vss cparasitic c=2f

* ---- operating point guesses
* Seed the first Newton pass (tt, 3.3 V): the kit's OSDI devices rarely converge from zero.
.nodeset v(qa)=0.70 v(qb)=0.70 v(qb2)=0.64 v(vbg)=1.2 v(pg)=2.28 v(pcas)=1.92 v(ncas)=1.70 v(nb)=0.75
.nodeset v(xa)=0.75 v(s)=0.03 v(s1)=0.01 v(s2)=0.02 v(son)=0.78 v(qe)=0.78 v(qsc)=2.17
.nodeset v(cma)=2.90 v(cmb)=2.90 v(cm3)=2.90 v(o1)=2.91 v(o2)=2.91 v(o3)=2.91 v(o4)=2.91 v(o5)=2.91
.nodeset v(o6)=2.91 v(o7)=2.91 v(o8)=2.91 v(o9)=2.91 v(o10)=2.91
.ends bias

* ---- bias_ota: two-stage OTA of the bias loop
.subckt bias_ota vdda vss inp inn out pcas ncas ptail x

* tail, 2 uA
xmt ct ptail vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtc tl pcas ct vdda sg13_hv_pmos w=1u l=0.45u ng=1

* pair
* Keep the pair's gm low (0.05 uA/um, gm/ID 16), so the loop does not act on 1 MHz ripple.
xm1 n1 inp tl tl sg13_hv_pmos w=20u l=2u ng=4
xm2 x inn tl tl sg13_hv_pmos w=20u l=2u ng=4

* mirror
* gmid_hvn L=2u, 0.67 uA/um: gm/ID 9.9
xn1 n1 n1 vss vss sg13_hv_nmos w=1.5u l=2u ng=1
xn2 x n1 vss vss sg13_hv_nmos w=1.5u l=2u ng=1

* second stage, 8 uA
* cascode gmid_hvn L=1u, gm/ID 8.0: keeps the current off VDDA
xns cs x vss vss sg13_hv_nmos w=12u l=2u ng=4
xnsc out ncas cs vss sg13_hv_nmos w=3u l=1u ng=1

* pg diode
* Md 4 units: gm 40 uS sets the pg pole
xmd out out vdda vdda sg13_hv_pmos w=8u l=2u ng=4

* compensation
* 18.2 pF at x: crossover 0.09-0.27 MHz, margin 69-76 deg over the corners
xcx x vss cap_cmim w=110u l=110u

* wire loads
xcw1 x vss cparasitic c=2f

* operating point guesses
.nodeset v(ct)=2.90 v(tl)=1.39 v(n1)=0.75 v(cs)=0.70
.ends bias_ota
