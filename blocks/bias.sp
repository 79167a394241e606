* bias: npn13G2 bandgap (Banba current-mode core) and ten 20 uA reference currents, on VDDA
*
* Core: OTA A1 holds qa = qb, so every branch of the pg mirror carries
*   I = dVbe/R1 + Vbe/R2 = 10 uA   (Q1 1x, Q2 8x: dVbe = Vt*ln8; R2/R1 sets the zero TC)
* and vbg = I*R3 = 1.2 V. All resistors are rppd, so I = vbg/R3 follows the rppd spread: each
* output, a cascoded copy of two core branches, is ib = 2*vbg/R3 = vbg/60k and tracks the loop
* filter's rppd R1 (pump current and V-to-I gain then track it too).
* vbg is a gate-only net (ldo error amplifier); its cap with R3 filters the cascode coupling.
* Start-up: Qs copies Q1's current; while it is off, two followers lift A1's output and the
* cascode bias, so the zero-current state is left at any VDDA ramp.
*
* Outputs (20 uA at tt, sourced from VDDA into the receiver's device, node 0.5-2.0 V):
*   ib_ldo -> ldo, ib_dac -> banddac, ib_v2i -> v2i, ib_cp -> cp, ib_vwin -> vwin,
*   ib_phmux -> phmux, ib_presc -> presc, ib_div -> cml2cmos of DIV, ib_cnt -> cml2cmos in
*   counters, ib_ob -> outbuf.
*
* Sizes cite the project's tables (build/tables, tt): "gmid_hvp L=2u 1.0uA/um -> gm/ID 5.2" is
* the hv pmos row at that length and current density.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng. Wire loads: estimates of the block's own routing (kit cparasitic).
* npn13G2 with selft=0: at 3 uA and 0.8 V a device dissipates 2.4 uW, far too little to heat
* it (the kit's thermal network would add 0.03 K).
* Capacitor area: 0.023 mm^2 (Cx 110x110, Cpg 85x85, Cvbg 52x52, Cpc 30x30 um).
*
* Mirror unit (pg): hv pmos W=2u L=2u at 2 uA, gmid_hvp L=2u 1.0uA/um -> gm/ID 5.2, Vsg 1.02 V,
*   vdsat 0.26 V: low gm/ID so that a residual ripple on pg moves the current little (PSRR).
* Cascode unit (pcas): hv pmos W=1u L=0.45u at 2 uA, gmid_hvp L=0.45u 2uA/um -> gm/ID 7.7,
*   Vsg 0.83 V: small drain area on the outputs and on vbg (ripple coupled into them).

.subckt bias vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob

* ---- core (each branch 5 units = 10 uA)
* Q1 1x and Q2 8x at I_Q = dVbe/R1 = 3.2 uA; dVbe = Vt*ln8 = 53.8 mV at 27 C
xq1 qa qa vss vss npn13G2 Nx=1 selft=0
xq2 qb2 qb2 vss vss npn13G2 Nx=1 selft=0 m=8
* R1 = 16.50k: rppd w=1u is 256.9 ohm/um plus 70 ohm of heads (tables res_sheet)
xr1 qb qb2 vss rppd w=1u l=63.97u
* R2 = 104.8k on each side: R2/R1 = 6.35 puts the peak of vbg(T) near 27 C (trimmed on the
* bench's -40/27/125 C operating points); R1 and R2 together set I = 10 uA
xr2a qa vss vss rppd w=1u l=407.5u
xr2b qb vss vss rppd w=1u l=407.5u
xma cma pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmca qa pcas cma vdda sg13_hv_pmos w=5u l=0.45u ng=2
xmb cmb pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmcb qb pcas cmb vdda sg13_hv_pmos w=5u l=0.45u ng=2
* R3 = 120.0k: vbg = I*R3 = 1.2 V
xm3 cm3 pg vdda vdda sg13_hv_pmos w=10u l=2u ng=5
xmc3 vbg pcas cm3 vdda sg13_hv_pmos w=5u l=0.45u ng=2
xr3 vbg vss vss rppd w=1u l=467u
* 4.1 pF on vbg (52x52 um, tables cmim 1.5 fF/um^2): pole with R3 at 330 kHz
xcvbg vbg vss cap_cmim w=52u l=52u
* A1: out (pg) falls when qa rises above qb; more current lifts qb faster than qa (R1), so the
* loop is negative. Tail from pg itself (self-biased), x is brought out for the start-up.
xa1 vdda vss qa qb pg pcas ncas pg xa bias_ota
* pg and pcas decoupled to VDDA: 10.8 pF (85x85 um) and 1.35 pF (30x30 um). The mirror gates
* then follow VDDA at 1 MHz (output PSRR); pg's pole with Md (8 uA) sits near 0.9 MHz, above
* the loop's crossover (0.09-0.27 MHz over the corners).
xcpg vdda pg cap_cmim w=85u l=85u
xcpc vdda pcas cap_cmim w=30u l=30u

* ---- cascode biases
* Mbb: 1 unit of pg (2 uA) into the Nc/Nb diodes: ncas = 2 Vgs. Not cascoded by pcas, which
* comes from this branch (a cascode here would lock both off).
xmbb ncas pg vdda vdda sg13_hv_pmos w=2u l=2u ng=1
* Nc, Nb, Nb2: hv nmos W=3u L=2u at 2 uA, gmid_hvn L=2u 0.67uA/um -> gm/ID 9.9, Vgs 0.75 V
xnc ncas ncas nb vss sg13_hv_nmos w=3u l=2u ng=1
xnb nb nb vss vss sg13_hv_nmos w=3u l=2u ng=1
xnb2 pcas nb vss vss sg13_hv_nmos w=3u l=2u ng=1
* Mpc: W=0.5u L=2u at 2 uA, gmid_hvp L=2u 4uA/um -> Vsg 1.41 V = mirror Vsg 1.02 + 0.39 V;
* with the cascode's Vsg 0.83 V the mirror devices keep Vsd about 0.4 V > vdsat 0.26 V
xmpc pcas pcas vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1

* ---- start-up
* Qs copies Q1's current (same device, same Vbe) into the PMOS diode Pqs; Pqs2 returns a
* quarter of it into the diode Nson, and Mi (4x Nson) holds s low against Msu (0.3 uA).
* While Q1 is off, Msu holds s at the clamp of Nd1-Nd3: the follower Mst lifts A1's x to
* about one Vgs (its working level), so Ms pulls pg down; Mst2 lifts ncas, so that the
* cascode biases come up with it. Qs never saturates (Vce about 1 V, see Nqc).
xqs qe qa vss vss npn13G2 Nx=1 selft=0
* Nqc: cascode holding Qs's Vce near 1 V (ncas - Vgs), below the kit's vce_max of 1.6 V: with
* its collector a Vsg below VDDA, Qs's weak avalanche made vbg follow VDDA (-35 dB at 1 kHz)
xnqc qsc ncas qe vss sg13_hv_nmos w=4u l=1u ng=1
* Pqs, Pqs2: W=2u and 0.5u, L=2u at 3.2 and 0.8 uA (gmid_hvp L=2u 1.6uA/um -> gm/ID 4.3)
xpqs qsc qsc vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xpqs2 son qsc vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
* Nson W=1u L=2u at 0.8 uA; Mi 4x: sinks ~3 uA, ten times Msu's pull-up, when running
xnson son son vss vss sg13_hv_nmos w=1u l=2u ng=1
xmi s son vss vss sg13_hv_nmos w=4u l=2u ng=1
* Msu: W/L = 0.5/40, about 0.3 uA at Vsg 3.3 V (strong inversion, deep in L)
xmsu s vss vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1
* Nd1-Nd3: W=1u L=2u diodes at 0.3 uA (gmid_hvn L=2u 0.3uA/um -> gm/ID 13), s about 2.3 V
xnd1 s s s2 vss sg13_hv_nmos w=1u l=2u ng=1
xnd2 s2 s2 s1 vss sg13_hv_nmos w=1u l=2u ng=1
xnd3 s1 s1 vss vss sg13_hv_nmos w=1u l=2u ng=1
* Mst, Mst2: W=1u L=1u followers; off (Vgs < 0) once s is low
xmst vdda s2 xa vss sg13_hv_nmos w=1u l=1u ng=1
xmst2 vdda s ncas vss sg13_hv_nmos w=1u l=1u ng=1

* ---- outputs: 10 units of pg (20 uA), cascoded (output resistance: 0.03 % over 0.5-2.0 V)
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

* ---- wire loads (estimates). The pg and pcas rails run past the ten output cells over an
* n-well shield tied to VDDA, so their wire capacitance is to VDDA, not to the substrate.
xcw1 pg vdda cparasitic c=20f
xcw2 pcas vdda cparasitic c=20f
xcw3 vbg vss cparasitic c=5f
xcw4 qa vss cparasitic c=3f
xcw5 qb vss cparasitic c=3f
xcw6 s vss cparasitic c=2f
* Starting guesses for the operating point (tt, VDDA 3.3 V). The kit's OSDI devices rarely
* converge from all-zero; these make ngspice's first Newton pass start near the solution.
.nodeset v(qa)=0.70 v(qb)=0.70 v(qb2)=0.64 v(vbg)=1.2 v(pg)=2.28 v(pcas)=1.92 v(ncas)=1.70 v(nb)=0.75
.nodeset v(xa)=0.75 v(s)=0.03 v(s1)=0.01 v(s2)=0.02 v(son)=0.78 v(qe)=0.78 v(qsc)=2.17
.nodeset v(cma)=2.90 v(cmb)=2.90 v(cm3)=2.90 v(o1)=2.91 v(o2)=2.91 v(o3)=2.91 v(o4)=2.91 v(o5)=2.91
.nodeset v(o6)=2.91 v(o7)=2.91 v(o8)=2.91 v(o9)=2.91 v(o10)=2.91
.ends bias

* Two-stage OTA of the bias loop: hv PMOS pair (inputs near Vbe, 0.58-0.79 V), NMOS mirror,
* then the NMOS transconductor Ms (cascoded) into the PMOS diode Md at out: out is the mirror
* gate, low impedance and tied to VDDA. out falls when inp rises above inn.
.subckt bias_ota vdda vss inp inn out pcas ncas ptail x
* tail 2 uA: 1 unit of the mirror on ptail, cascoded
xmt ct ptail vdda vdda sg13_hv_pmos w=2u l=2u ng=1
xmtc tl pcas ct vdda sg13_hv_pmos w=1u l=0.45u ng=1
* pair W=20u L=2u at 1 uA: gmid_hvp L=2u 0.05uA/um -> gm/ID 16; wells on the tail. Small tail
* current keeps gm (and so the loop's gain at 1 MHz) low: the loop does not act on ripple.
xm1 n1 inp tl tl sg13_hv_pmos w=20u l=2u ng=4
xm2 x inn tl tl sg13_hv_pmos w=20u l=2u ng=4
* NMOS mirror W=1.5u L=2u at 1 uA: gmid_hvn L=2u 0.67uA/um -> gm/ID 9.9
xn1 n1 n1 vss vss sg13_hv_nmos w=1.5u l=2u ng=1
xn2 x n1 vss vss sg13_hv_nmos w=1.5u l=2u ng=1
* Ms: 8x the load's W at its density -> 8 uA at balance; cascode W=3u L=1u
* (gmid_hvn L=1u 2.7uA/um -> gm/ID 8.0) keeps Ms's current off VDDA (PSRR)
xns cs x vss vss sg13_hv_nmos w=12u l=2u ng=4
xnsc out ncas cs vss sg13_hv_nmos w=3u l=1u ng=1
* Md: 4 units (8 uA): diode of the driven mirror; gm 40 uS sets the pg pole
xmd out out vdda vdda sg13_hv_pmos w=8u l=2u ng=4
* dominant pole at x: 18.2 pF (110x110 um); loop crossover 0.09-0.27 MHz, phase margin 69-76 deg (corners)
xcx x vss cap_cmim w=110u l=110u
xcw1 x vss cparasitic c=2f
.nodeset v(ct)=2.90 v(tl)=1.39 v(n1)=0.75 v(cs)=0.70
.ends bias_ota
