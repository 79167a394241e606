* ------------------------------------------------------------------------------------------
* phmux: eight-phase CML multiplexer with retiming ladder
* ------------------------------------------------------------------------------------------

* Levels: L1 is the collector level (high VDDA, 0.35 V swing), L2 is L1 less one Vbe, for the
* clock and select pairs under the data pairs. Every npn stays under the kit's vce_max of 1.6 V.
* Every current is a ratio of rppd to the 20 uA reference (ib = vbg/R_rppd), so each swing I*R
* holds over the rppd spread. Device sizes cite the project's tables (`make tables`: npn_ft,
* cml_delay, res_sheet, cmim) and the block's own sweeps (t_ff: CML flop clock-to-q and setup
* against current; t_cin: a phase buffer's input capacitance; t_ls2, t_ls3: level shifters).

* ==========================================================================================
* Bias
* ==========================================================================================
.subckt phmux_bias vdda vss ib vtb vtbl vcas

* reference, 20 uA in one unit
* 0.25 V across rppd 12.5 k: a tail of current I uses one unit over Re = (0.25 V - Vt ln(I/20 uA))/I
xqr  ib vtb er vss npn13G2 Nx=1
xrr  er vss vss rppd w=0.5u l=24.05u

* helper followers, 20 uA each
* Feed the phase buffers (vtb) and the logic (vtbl) from separate followers, so that the logic's
* kicks stay off the buffers. rhigh 43 k; ib sits at 2 Vbe + 0.25 V = 1.75 V.
xqh1 vdda ib vtb vss npn13G2 Nx=1
xrh1 vtb vss vss rhigh w=0.5u l=15u
xqh2 vdda ib vtbl vss npn13G2 Nx=1
xrh2 vtbl vss vss rhigh w=0.5u l=15u

* loop compensation
* Set the dominant pole on ib: 0.1 pF (cmim 8 x 8 um, 1.5 fF/um2) gives 115 MHz unity gain, under
* the base line's 720 MHz pole. Without it the loop rang and pumped every tail (Design failures).
xcib ib vss cap_cmim w=8u l=8u

* base line holds, 0.1 pF
* a tail's Cbc x 0.25 V at twice the ring rate moves a line ~2 mV
xcb1 vtb vss cap_cmim w=8u l=8u
xcb2 vtbl vss cap_cmim w=8u l=8u

* cascode base, VDDA - 0.46 V
* 50 uA x 8 k: the buffer pair's collector near 2.05 V, each cascode's Vce near 1.1 V
xrc  vdda vcas vss rppd w=0.5u l=15.3u
xqc  vcas vtb ec vss npn13G2 Nx=1
xrec ec vss vss rppd w=0.5u l=8.5u
xcc  vcas vdda cap_cmim w=18u l=18u

* wire loads
xcw1 vtb vss cparasitic c=30f
xcw2 vtbl vss cparasitic c=40f
xcw3 vcas vss cparasitic c=30f
.ends phmux_bias

* ==========================================================================================
* Phase buffer
* ==========================================================================================
* Always on, ring CML in (high 2.2 V), L1 out. The cascode keeps each Vce under 1.6 V and hides
* the buffer's load from the ring: 37 fF more on the output moved the input by 0.002 fF (t_cin).
.subckt phmux_phbuf vdda vss in_p in_n vtb vcas out_p out_n

* input pair, 4 units a side
* the kit's mismatch is per instance (R5); 37 uA a unit: fT 44 GHz (tables npn_ft)
xq1a cp in_p t vss npn13G2 Nx=1
xq1b cp in_p t vss npn13G2 Nx=1
xq1c cp in_p t vss npn13G2 Nx=1
xq1d cp in_p t vss npn13G2 Nx=1
xq2a cn in_n t vss npn13G2 Nx=1
xq2b cn in_n t vss npn13G2 Nx=1
xq2c cn in_n t vss npn13G2 Nx=1
xq2d cn in_n t vss npn13G2 Nx=1

* cascodes, one unit each
* 150 uA: fT 126 GHz (tables npn_ft), small Ccs on the output
xq3  out_n vcas cp vss npn13G2 Nx=1
xq4  out_p vcas cn vss npn13G2 Nx=1

* loads, 2.33 k
* x 150 uA = 0.35 V; into ~18 fF 42 ps, a quarter of the fastest half period (tables cml_delay)
xrl1 vdda out_n vss rppd w=1u l=8.81u
xrl2 vdda out_p vss rppd w=1u l=8.81u

* tail, 150 uA
* one unit: the node swings at twice the ring rate and each fF there is a current spike
xqt  t vtb et vss npn13G2 Nx=1
xre  et vss vss rppd w=1u l=4.86u

* wire loads
xcw1 cp vss cparasitic c=1f
xcw2 cn vss cparasitic c=1f
xcw3 t vss cparasitic c=1f
xcw4 out_p vss cparasitic c=5f
xcw5 out_n vss cparasitic c=5f
.ends phmux_phbuf

* ==========================================================================================
* CML cells
* ==========================================================================================
* One unit a side, 0.35 V swing. lrl is the load rppd length and lre the tail's (w=1u,
* 256.9 ohm/sq + 70 ohm of heads, tables res_sheet).
*   current   lrl      lre      delay (tables cml_delay, t_ff)
*   200 uA    6.54u    3.43u    flop clock-to-q 29 ps, setup 22 ps
*   150 uA    8.81u    4.86u    flop clock-to-q 37 ps, setup 37 ps
*   50 uA     26.98u   17.35u   static and slow lines

* D latch, transparent while ck_p > ck_n
.subckt phmux_latch vdda vss d_p d_n ck_p ck_n q_p q_n vtbl lrl=6.51u lre=3.42u
xqd1 q_n d_p ed vss npn13G2 Nx=1
xqd2 q_p d_n ed vss npn13G2 Nx=1
xqh1 q_n q_p eh vss npn13G2 Nx=1
xqh2 q_p q_n eh vss npn13G2 Nx=1
xqc1 ed ck_p t vss npn13G2 Nx=1
xqc2 eh ck_n t vss npn13G2 Nx=1
xqt  t vtbl et vss npn13G2 Nx=1
xre  et vss vss rppd w=1u l={lre}
xrl1 vdda q_p vss rppd w=1u l={lrl}
xrl2 vdda q_n vss rppd w=1u l={lrl}
xcw1 q_p vss cparasitic c=2f
xcw2 q_n vss cparasitic c=2f
xcw3 ed vss cparasitic c=0.5f
xcw4 eh vss cparasitic c=0.5f
.ends phmux_latch

* positive-edge D flop
.subckt phmux_dff vdda vss d_p d_n ck_p ck_n q_p q_n vtbl lrl=6.51u lre=3.42u
xm   vdda vss d_p d_n ck_n ck_p m_p m_n vtbl phmux_latch lrl={lrl} lre={lre}
xs   vdda vss m_p m_n ck_p ck_n q_p q_n vtbl phmux_latch lrl={lrl} lre={lre}
xcw1 m_p vss cparasitic c=2f
xcw2 m_n vss cparasitic c=2f
.ends phmux_dff

* 2:1 mux, y = a while s_p > s_n
.subckt phmux_mux2 vdda vss a_p a_n b_p b_n s_p s_n y_p y_n vtbl lrl=6.51u lre=3.42u
xqa1 y_n a_p ea vss npn13G2 Nx=1
xqa2 y_p a_n ea vss npn13G2 Nx=1
xqb1 y_n b_p eb vss npn13G2 Nx=1
xqb2 y_p b_n eb vss npn13G2 Nx=1
xqs1 ea s_p t vss npn13G2 Nx=1
xqs2 eb s_n t vss npn13G2 Nx=1
xqt  t vtbl et vss npn13G2 Nx=1
xre  et vss vss rppd w=1u l={lre}
xrl1 vdda y_p vss rppd w=1u l={lrl}
xrl2 vdda y_n vss rppd w=1u l={lrl}
xcw1 y_p vss cparasitic c=2f
xcw2 y_n vss cparasitic c=2f
xcw3 ea vss cparasitic c=0.5f
xcw4 eb vss cparasitic c=0.5f
.ends phmux_mux2

* dummy clock load of one latch, 200 uA
* Sink the collectors into diodes one Vbe under VDDA: the clock pair then has a latch's Vce
* (~0.85 V), where collectors on VDDA would pass the kit's vce_max.
.subckt phmux_ckload vdda vss ck_p ck_n vtbl
xqa  vdda vdda ea vss npn13G2 Nx=1
xqb  vdda vdda eb vss npn13G2 Nx=1
xqc1 ea ck_p t vss npn13G2 Nx=1
xqc2 eb ck_n t vss npn13G2 Nx=1
xqt  t vtbl et vss npn13G2 Nx=1
xre  et vss vss rppd w=1u l=3.43u
xcw1 ea vss cparasitic c=0.5f
xcw2 eb vss cparasitic c=0.5f
.ends phmux_ckload

* follower pair L1 -> L2, rppd pull-downs
* resistors, not npn sinks: a sink would see Vce ~2.2 V
.subckt phmux_ef vdda vss a_p a_n y_p y_n lr=23.6u
xq1  vdda a_p y_p vss npn13G2 Nx=1
xq2  vdda a_n y_n vss npn13G2 Nx=1
xr1  y_p vss vss rppd w=0.5u l={lr}
xr2  y_n vss vss rppd w=0.5u l={lr}
.ends phmux_ef

* follower pair, rhigh pull-downs
* for static, slow or dummy lines (w=0.5u: 1619 ohm/sq + 320 ohm heads, tables res_sheet)
.subckt phmux_efs vdda vss a_p a_n y_p y_n lr=15u
xq1  vdda a_p y_p vss npn13G2 Nx=1
xq2  vdda a_n y_n vss npn13G2 Nx=1
xr1  y_p vss vss rhigh w=0.5u l={lr}
xr2  y_n vss vss rhigh w=0.5u l={lr}
.ends phmux_efs

* level shifter, VDDD CMOS -> L1
* hv nmos pair with gates at 0/1.2 V and drains on the 3.3 V loads, current set by the source rppd
.subckt phmux_ls vdda vddd vss a y_p y_n lrl=13.35u lrs=5u wn=8u
xinv ab a vddd vss sg13g2_inv_1
xm1  y_n a s vss sg13_hv_nmos w={wn} l=0.45u ng=2
xm2  y_p ab s vss sg13_hv_nmos w={wn} l=0.45u ng=2
xrs  s vss vss rppd w=0.5u l={lrs}
xrl1 vdda y_p vss rppd w=1u l={lrl}
xrl2 vdda y_n vss rppd w=1u l={lrl}
xcw1 y_p vss cparasitic c=2f
xcw2 y_n vss cparasitic c=2f
.ends phmux_ls

* ==========================================================================================
* phmux
* ==========================================================================================
.subckt phmux vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc
+ ps2 ps1 ps0 ib ck0_p ck0_n ck2_p ck2_n div_p div_n
xbias vdda vss ib vtb vtbl vcas phmux_bias

* ---- multiplexer phase buffers
* m<k> carries phi k: stage k feeds phi k (p, n) and phi k+4 (n, p)
xbm0 vdda vss ph0_p ph0_n vtb vcas m0_p m0_n phmux_phbuf
xbm4 vdda vss ph0_n ph0_p vtb vcas m4_p m4_n phmux_phbuf
xbm1 vdda vss ph1_p ph1_n vtb vcas m1_p m1_n phmux_phbuf
xbm5 vdda vss ph1_n ph1_p vtb vcas m5_p m5_n phmux_phbuf
xbm2 vdda vss ph2_p ph2_n vtb vcas m2_p m2_n phmux_phbuf
xbm6 vdda vss ph2_n ph2_p vtb vcas m6_p m6_n phmux_phbuf
xbm3 vdda vss ph3_p ph3_n vtb vcas m3_p m3_n phmux_phbuf
xbm7 vdda vss ph3_n ph3_p vtb vcas m7_p m7_n phmux_phbuf

* ---- auxiliary phase buffers
* Give every stage one auxiliary buffer with the same three loads (R8, S5): an external clock
* input or its dummy, a ladder clock follower with six latch clock pairs or their dummies, and a
* dummy follower.
xba0 vdda vss ph0_p ph0_n vtb vcas ck0_p ck0_n phmux_phbuf
xba1 vdda vss ph1_p ph1_n vtb vcas a1_p a1_n phmux_phbuf
xba2 vdda vss ph2_p ph2_n vtb vcas ck2_p ck2_n phmux_phbuf
xba3 vdda vss ph3_p ph3_n vtb vcas a3_p a3_n phmux_phbuf

* ladder clock followers, 150 uA
* c0 = phi0 / phi4 and c2 = phi2 / phi6, rppd 16.3 k; six latch clock pairs and wire, ~30 fF,
* fall 0.35 V in ~60 ps, a quarter of the fastest period
xefc0 vdda vss ck0_p ck0_n c0_p c0_n phmux_ef lr=31.9u
xefc1 vdda vss a1_p a1_n c1_p c1_n phmux_ef lr=31.9u
xefc2 vdda vss ck2_p ck2_n c2_p c2_n phmux_ef lr=31.9u
xefc3 vdda vss a3_p a3_n c3_p c3_n phmux_ef lr=31.9u

* dummy followers, 20 uA
* a follower's input is 1.88 fF at 50 and 200 uA alike (t_cin), so a low current copies the
* load; d1x and d3x stand for the prescaler's and output buffer's clock inputs
xd0b vdda vss ck0_p ck0_n d0b_p d0b_n phmux_efs lr=37.7u
xd2b vdda vss ck2_p ck2_n d2b_p d2b_n phmux_efs lr=37.7u
xd1x vdda vss a1_p a1_n d1x_p d1x_n phmux_efs lr=37.7u
xd1b vdda vss a1_p a1_n d1b_p d1b_n phmux_efs lr=37.7u
xd3x vdda vss a3_p a3_n d3x_p d3x_n phmux_efs lr=37.7u
xd3b vdda vss a3_p a3_n d3b_p d3b_n phmux_efs lr=37.7u

* dummy clock loads of stages 1 and 3
* six each, as c0 (r4 master, r4 slave, r0, r4') and c2 (r6, r2, r6') carry
xk10 vdda vss c1_p c1_n vtbl phmux_ckload
xk11 vdda vss c1_n c1_p vtbl phmux_ckload
xk12 vdda vss c1_p c1_n vtbl phmux_ckload
xk13 vdda vss c1_n c1_p vtbl phmux_ckload
xk14 vdda vss c1_p c1_n vtbl phmux_ckload
xk15 vdda vss c1_n c1_p vtbl phmux_ckload
xk30 vdda vss c3_p c3_n vtbl phmux_ckload
xk31 vdda vss c3_n c3_p vtbl phmux_ckload
xk32 vdda vss c3_p c3_n vtbl phmux_ckload
xk33 vdda vss c3_n c3_p vtbl phmux_ckload
xk34 vdda vss c3_p c3_n vtbl phmux_ckload
xk35 vdda vss c3_n c3_p vtbl phmux_ckload

* clock wire loads
xcw_c0p c0_p vss cparasitic c=12f
xcw_c0n c0_n vss cparasitic c=12f
xcw_c1p c1_p vss cparasitic c=12f
xcw_c1n c1_n vss cparasitic c=12f
xcw_c2p c2_p vss cparasitic c=12f
xcw_c2n c2_n vss cparasitic c=12f
xcw_c3p c3_p vss cparasitic c=12f
xcw_c3n c3_n vss cparasitic c=12f
xcw_k0p ck0_p vss cparasitic c=5f
xcw_k0n ck0_n vss cparasitic c=5f
xcw_a1p a1_p vss cparasitic c=5f
xcw_a1n a1_n vss cparasitic c=5f
xcw_k2p ck2_p vss cparasitic c=5f
xcw_k2n ck2_n vss cparasitic c=5f
xcw_a3p a3_p vss cparasitic c=5f
xcw_a3n a3_n vss cparasitic c=5f

* ---- TC retimer
* tc to L1, ~190 uA into 1.75 k: hv nmos 2 x 3 um, tc to tcl 118 ps at tt and 159-185 ps slow
* (t_ls3); 2 x 8 um gave 172 ps at tt
xlstc vdda vddd vss tc tcl_p tcl_n phmux_ls lrl=6.54u lrs=1.5u wn=6u
* pck to L2, 150 uA
xefp  vdda vss pck_p pck_n pk_p pk_n phmux_ef lr=31.9u
* rtc on pck rising, 200 uA: clock-to-q 29 ps (t_ff)
xrtc  vdda vss tcl_p tcl_n pk_p pk_n rtc_p rtc_n vtbl phmux_dff lrl=6.54u lre=3.43u
xcw_pkp pk_p vss cparasitic c=5f
xcw_pkn pk_n vss cparasitic c=5f
xcw_tcp tcl_p vss cparasitic c=5f
xcw_tcn tcl_n vss cparasitic c=5f

* ---- ladder, every rung 200 uA
* The rungs' launch and the rung select must match the final flop's clock path (buffer, three
* cells, follower, ~115 ps), so that the final flop has ~T/2 of setup and of hold. 100 uA rungs
* left 32 ps of setup at 3.2 GHz and moved the P = 6 edge 8.9 ps (Design failures).
* Take each quarter-period hop from the master latch of the rung before, settled since before
* that rung's clock rose, so that the hop has T/4 plus that lead, not T/4 less a clock-to-q.

* r4 on phi4 from rtc
xr4m vdda vss rtc_p rtc_n c0_p c0_n r4m_p r4m_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr4s vdda vss r4m_p r4m_n c0_n c0_p r4_p r4_n vtbl phmux_latch lrl=6.54u lre=3.43u

* r6 on phi6 from r4's master
xr6  vdda vss r4m_p r4m_n c2_n c2_p r6_p r6_n vtbl phmux_dff lrl=6.54u lre=3.43u

* r0 on phi0 from r4, r2 on phi2 from r6
xr0  vdda vss r4_p r4_n c0_p c0_n r0_p r0_n vtbl phmux_dff lrl=6.54u lre=3.43u
xr2m vdda vss r6_p r6_n c2_n c2_p r2m_p r2m_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr2s vdda vss r2m_p r2m_n c2_p c2_n r2_p r2_n vtbl phmux_latch lrl=6.54u lre=3.43u

* r4' on phi4 from r2's master, r6' on phi6 from r4''s master (S2)
* r6' falls half a period after r2, the last rung read by the final flop
xr4pm vdda vss r2m_p r2m_n c0_p c0_n r4pm_p r4pm_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr4ps vdda vss r4pm_p r4pm_n c0_n c0_p r4p_p r4p_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr6p  vdda vss r4pm_p r4pm_n c2_n c2_p r6p_p r6p_n vtbl phmux_dff lrl=6.54u lre=3.43u

* rung wire loads
xcw_r4mp r4m_p vss cparasitic c=5f
xcw_r4mn r4m_n vss cparasitic c=5f
xcw_r4p  r4_p vss cparasitic c=5f
xcw_r4n  r4_n vss cparasitic c=5f
xcw_r6p  r6_p vss cparasitic c=5f
xcw_r6n  r6_n vss cparasitic c=5f
xcw_r0p  r0_p vss cparasitic c=5f
xcw_r0n  r0_n vss cparasitic c=5f
xcw_r2mp r2m_p vss cparasitic c=5f
xcw_r2mn r2m_n vss cparasitic c=5f
xcw_r2p  r2_p vss cparasitic c=5f
xcw_r2n  r2_n vss cparasitic c=5f
xcw_r4qp r4pm_p vss cparasitic c=5f
xcw_r4qn r4pm_n vss cparasitic c=5f
xcw_r4ap r4p_p vss cparasitic c=3f
xcw_r4an r4p_n vss cparasitic c=3f
xcw_r6ap r6p_p vss cparasitic c=3f
xcw_r6an r6p_n vss cparasitic c=3f

* ---- select register
* r6' to L2 as its clock, 50 uA
xefs vdda vss r6p_p r6p_n sk_p sk_n phmux_efs lr=15u
xcw_skp sk_p vss cparasitic c=8f
xcw_skn sk_n vss cparasitic c=8f

* ps to L1, 50 uA: source rppd 6.2 k, load 7 k, static lines
xls0 vdda vddd vss ps0 pl0_p pl0_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls1 vdda vddd vss ps1 pl1_p pl1_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls2 vdda vddd vss ps2 pl2_p pl2_n phmux_ls lrl=26.98u lrs=12u wn=4u

* flops on r6' falling, 50 uA
* Clock them on sk_n, so that every rung has been low for T/2 before a select bit moves and a
* glitch of the multiplexer can only clock low data into the final flop.
xsr0 vdda vss pl0_p pl0_n sk_n sk_p q0_p q0_n vtbl phmux_dff lrl=26.98u lre=17.35u
xsr1 vdda vss pl1_p pl1_n sk_n sk_p q1_p q1_n vtbl phmux_dff lrl=26.98u lre=17.35u
xsr2 vdda vss pl2_p pl2_n sk_n sk_p q2_p q2_n vtbl phmux_dff lrl=26.98u lre=17.35u

* select lines at L2, static, 15 uA (rhigh 163 k)
xefq0 vdda vss q0_p q0_n sel0_p sel0_n phmux_efs lr=50.3u
xefq1 vdda vss q1_p q1_n sel1_p sel1_n phmux_efs lr=50.3u
xefq2 vdda vss q2_p q2_n sel2_p sel2_n phmux_efs lr=50.3u
xcw_s0p sel0_p vss cparasitic c=15f
xcw_s0n sel0_n vss cparasitic c=15f
xcw_s1p sel1_p vss cparasitic c=20f
xcw_s1n sel1_n vss cparasitic c=20f
xcw_s2p sel2_p vss cparasitic c=10f
xcw_s2n sel2_n vss cparasitic c=10f

* ---- 8:1 multiplexer, 150 uA
* P0 picks within pairs, P1 within halves, P2 between halves; each cell drives ~12 fF,
* 2.33 k x 12 fF = 28 ps (tables cml_delay: 200 uA, 20 fF -> 30-38 ps)
xma vdda vss m1_p m1_n m0_p m0_n sel0_p sel0_n ma_p ma_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmb vdda vss m3_p m3_n m2_p m2_n sel0_p sel0_n mb_p mb_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmc vdda vss m5_p m5_n m4_p m4_n sel0_p sel0_n mc_p mc_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmd vdda vss m7_p m7_n m6_p m6_n sel0_p sel0_n md_p md_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xme vdda vss mb_p mb_n ma_p ma_n sel1_p sel1_n me_p me_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmf vdda vss md_p md_n mc_p mc_n sel1_p sel1_n mf_p mf_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmg vdda vss mf_p mf_n me_p me_n sel2_p sel2_n fp_p fp_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xcw_map ma_p vss cparasitic c=5f
xcw_man ma_n vss cparasitic c=5f
xcw_mbp mb_p vss cparasitic c=5f
xcw_mbn mb_n vss cparasitic c=5f
xcw_mcp mc_p vss cparasitic c=5f
xcw_mcn mc_n vss cparasitic c=5f
xcw_mdp md_p vss cparasitic c=5f
xcw_mdn md_n vss cparasitic c=5f
xcw_mep me_p vss cparasitic c=5f
xcw_men me_n vss cparasitic c=5f
xcw_mfp mf_p vss cparasitic c=5f
xcw_mfn mf_n vss cparasitic c=5f

* phi_P to L2, 150 uA
xeff vdda vss fp_p fp_n fk_p fk_n phmux_ef lr=31.9u
xcw_fkp fk_p vss cparasitic c=5f
xcw_fkn fk_n vss cparasitic c=5f

* ---- rung select by P<2:1>, 200 uA
* its delay counts in the final flop's setup
xda vdda vss r6_p r6_n r4_p r4_n sel1_p sel1_n da_p da_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xdb vdda vss r2_p r2_n r0_p r0_n sel1_p sel1_n db_p db_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xdc vdda vss db_p db_n da_p da_n sel2_p sel2_n dd_p dd_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xcw_dap da_p vss cparasitic c=5f
xcw_dan da_n vss cparasitic c=5f
xcw_dbp db_p vss cparasitic c=5f
xcw_dbn db_n vss cparasitic c=5f
xcw_ddp dd_p vss cparasitic c=5f
xcw_ddn dd_n vss cparasitic c=5f

* ---- final flop on phi_P, 200 uA
xfin vdda vss dd_p dd_n fk_p fk_n div_p div_n vtbl phmux_dff lrl=6.54u lre=3.43u
.ends phmux
