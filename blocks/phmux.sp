* phmux: phase multiplexer with its retiming, on VDDA (3.3 V), npn13G2 CML.
*
* Ports as in Block interfaces:
*   phmux vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc
*         p2 p1 p0 ib ck0_p ck0_n ck2_p ck2_n div_p div_n
*
* What it does (architecture sections 1-2, R1, R2, R5, R8):
*  - twelve always-on phase buffers (phmux_phbuf), three a ring stage: two for the multiplexer
*    (phi k and phi k+4) and one auxiliary; the ring's load never depends on P (R8). The
*    auxiliary buffer of stage 0 drives ck0 (prescaler) and the phi0/phi4 ladder clock, that of
*    stage 2 drives ck2 (output buffer) and the phi2/phi6 ladder and select-chain clocks; those
*    of stages 1 and 3 drive dummies of the same loads.
*  - tc (VDDD CMOS) level-shifted and retimed by a CML flop on pck rising (rtc);
*  - the ladder (R1): r4 on phi4 from rtc, r6 on phi6 from r4's master latch, r0 on phi0 from
*    r4, r2 on phi2 from r6: each rung a quarter period after the one before;
*  - the 8:1 multiplexer of the eight buffered phases (a tree of 2:1 CML cells), selected by
*    the select register; the final flop on phi_P takes the rung launched half a period ahead
*    (P = 0,1: r4; 2,3: r6; 4,5: r0; 6,7: r2, a 4:1 select by P<2:1>), so DIV rises at
*    t0 + P*T/8, t0 being the phi0 edge that launches r0;
*  - select timing (R2, second review case 2): r2 walks on through s1, s2, s3 (flops on phi2, one
*    period each); the select register (CML flops, p<2:0> level-shifted) takes P on the falling
*    edge of s3, three periods after r2 has fallen: every rung and the final flop's data are low
*    then, so a glitch of the multiplexer cannot make a divider edge, and the logic's P (settled
*    0.5 ns after DIVCLK) has arrived. The next terminal count is at least 12 periods later.
*
* Levels: L1 = collector level (high = VDDA, swing I*R = 0.35 V) at the top of every stack;
* L2 = L1 less one Vbe (emitter followers) for clock and select pairs under them. Every npn
* stays under the kit's vce_max of 1.6 V: data pairs ~0.7 V, clock/select pairs ~0.8 V,
* tails ~1.3 V, followers ~0.9 V; the phase buffers' cascodes ~1.1 V.
*
* Devices: npn13G2 Nx=1 (emitter 0.07 x 0.90 um) unless said; every current is a ratio of rppd
* to the 20 uA reference (ib = vbg/R_rppd), so each swing I*R holds over the rppd spread.
* MOS junction areas (as/ad/ps/pd) are left at 0: the kit's subcircuits compute them from w, ng.
* Sizes cite the project's tables (build/tables: npn_ft, cml_delay, res_sheet, cmim) and the
* block's own sweeps in build/work/mux/ (t_ff.sp: CML flop clk-q and setup against current;
* t_cin.sp: a phase buffer's input is 17.8 fF a side at the crossing, and 37 fF more on its
* output moves that by 0.002 fF: the cascode isolates the ring; t_ls2/t_ls3.sp: level shifters).

*------------------------------------------------------------------------------------------
* phmux_bias: ib sunk into a degenerated npn diode; tail base lines vtb (phase buffers) and
* vtbl (logic), each from its own helper follower so the logic's kicks stay off the buffers;
* vcas, the buffers' cascode base.
*------------------------------------------------------------------------------------------
.subckt phmux_bias vdda vss ib vtb vtbl vcas
* reference: 20 uA in one unit, 0.25 V across rppd 12.5 k; a tail of current I uses one unit
* over Re = (0.25 V - Vt ln(I/20 uA))/I, so I tracks ib through the ratio of two rppd
xqr ib vtb er vss npn13G2 Nx=1
xrr er vss vss rppd w=0.5u l=24.05u
* helper followers supply the tails' base currents (~9 mA / beta 800 = 11 uA); ib node =
* 2 Vbe + 0.25 V = 1.75 V at tt (inside 0.5-2.0 V of Block interfaces); rhigh 43 k: 20 uA each
xqh1 vdda ib vtb vss npn13G2 Nx=1
xrh1 vtb vss vss rhigh w=0.5u l=15u
xqh2 vdda ib vtbl vss npn13G2 Nx=1
xrh2 vtbl vss vss rhigh w=0.5u l=15u
* compensation: the loop ib -> helper -> base line -> reference has its dominant pole on ib:
* 0.1 pF (cmim 8 x 8 um, tables cmim 1.5 fF/um2) puts its unity gain at 72 uS / 2 pi 0.1 pF =
* 115 MHz, under the base line's pole (1.3 k x ~0.17 pF = 720 MHz); with no pole set here the
* loop rang and pumped every tail (Design failures). Small, so that the bias settles in ~10 ns
* from zero (a transient operating point, see benches).
xcib ib vss cap_cmim w=8u l=8u
* base lines held by 0.1 pF cmim against the tails' kicks (a tail's Cbc x its 0.25 V swing at
* twice the ring rate moves the line ~2 mV, and the four stages' kicks cancel, k x 90 degrees)
xcb1 vtb vss cap_cmim w=8u l=8u
xcb2 vtbl vss cap_cmim w=8u l=8u
* cascode base: VDDA - 50 uA x 8 k - base currents = VDDA - 0.46 V: the buffer input pair's
* collector sits near 2.05 V (Vbc of the on device <= 0.2 V with ring highs at 2.2 V), each
* cascode's Vce near 1.1 V; one unit at 50 uA (Re 4.5 k)
xrc vdda vcas vss rppd w=0.5u l=15.3u
xqc vcas vtb ec vss npn13G2 Nx=1
xrec ec vss vss rppd w=0.5u l=8.5u
xcc vcas vdda cap_cmim w=18u l=18u
xcw1 vtb vss cparasitic c=30f
xcw2 vtbl vss cparasitic c=40f
xcw3 vcas vss cparasitic c=30f
.ends phmux_bias

*------------------------------------------------------------------------------------------
* phmux_phbuf: always-on phase buffer. Ring CML in (high 2.2 V, swing 0.30-0.40 V), L1 out
* (high VDDA, swing 0.35 V), out_p follows in_p. Cascoded pair: the cascode holds each Vce
* under 1.6 V with the loads on VDDA, and isolates the ring from what the buffer drives (R8).
*------------------------------------------------------------------------------------------
.subckt phmux_phbuf vdda vss in_p in_n vtb vcas out_p out_n
* input pair: 4 parallel unit devices a side (R5: the kit's mismatch is per instance);
* 150 uA into 4 units = 37 uA each: fT 44 GHz (tables npn_ft: Nx=1, 38 uA), ten times the
* fastest ring rate
xq1a cp in_p t vss npn13G2 Nx=1
xq1b cp in_p t vss npn13G2 Nx=1
xq1c cp in_p t vss npn13G2 Nx=1
xq1d cp in_p t vss npn13G2 Nx=1
xq2a cn in_n t vss npn13G2 Nx=1
xq2b cn in_n t vss npn13G2 Nx=1
xq2c cn in_n t vss npn13G2 Nx=1
xq2d cn in_n t vss npn13G2 Nx=1
* cascodes: one unit each (150 uA: fT 126 GHz, tables npn_ft), small Ccs on the output
xq3 out_n vcas cp vss npn13G2 Nx=1
xq4 out_p vcas cn vss npn13G2 Nx=1
* loads: 2.33 k rppd (w=1u: 256.9 ohm/sq + 70 ohm heads, tables res_sheet) x 150 uA = 0.35 V
* swing; a mux buffer drives ~13 fF (one mux data input, 5 fF of wire, its own cascode):
* 2.33 k x 13 fF = 30 ps, an auxiliary one ~18 fF (three follower inputs of 1.9 fF, wire):
* 42 ps, a quarter of the fastest half period (tables cml_delay: 1 unit, 0.4 V, 100 uA, 20 fF
* -> 77 ps; 200 uA -> 38 ps)
xrl1 vdda out_n vss rppd w=1u l=8.81u
xrl2 vdda out_p vss rppd w=1u l=8.81u
* tail 150 uA: one unit (its node swings at twice the ring rate: each fF there is current
* spike on the output), Re 1.32 k
xqt t vtb et vss npn13G2 Nx=1
xre et vss vss rppd w=1u l=4.86u
xcw1 cp vss cparasitic c=1f
xcw2 cn vss cparasitic c=1f
xcw3 t vss cparasitic c=1f
xcw4 out_p vss cparasitic c=5f
xcw5 out_n vss cparasitic c=5f
.ends phmux_phbuf

*------------------------------------------------------------------------------------------
* CML cells: one unit device a side, swing 0.35 V. Parameters: lrl = load rppd length (w=1u,
* 256.9 ohm/sq + 70 ohm of heads, tables res_sheet), lre = tail degeneration length (w=1u):
* I = (0.25 V - Vt ln(I/20 uA))/Re against the reference unit. Pairs used here:
*   200 uA: lrl=6.54u lre=3.43u (1.75 k, 0.95 k)    150 uA: lrl=8.81u lre=4.86u (2.33 k, 1.32 k)
*   50 uA: lrl=26.98u lre=17.35u (7 k, 4.5 k)
* Delay (tables cml_delay, 3.3 V, 1 unit, 0.3-0.4 V): 200 uA 10-13 ps bare, 30-38 ps with 20 fF
* more; a flop of these cells at 200 uA: clk-q 29 ps, setup 22 ps; at 150 uA 37 and 37 ps;
* at 250 uA 22.5 and 15 ps (t_ff.sp). Every npn of a cell runs at 50-200 uA: fT 52-161 GHz
* (tables npn_ft, Vce 1 V).
*------------------------------------------------------------------------------------------
* D latch, transparent while ck_p > ck_n (clock at L2, data at L1)
.subckt phmux_latch vdda vss d_p d_n ck_p ck_n q_p q_n vtbl lrl=6.51u lre=3.42u
xqd1 q_n d_p ed vss npn13G2 Nx=1
xqd2 q_p d_n ed vss npn13G2 Nx=1
xqh1 q_n q_p eh vss npn13G2 Nx=1
xqh2 q_p q_n eh vss npn13G2 Nx=1
xqc1 ed ck_p t vss npn13G2 Nx=1
xqc2 eh ck_n t vss npn13G2 Nx=1
xqt t vtbl et vss npn13G2 Nx=1
xre et vss vss rppd w=1u l={lre}
xrl1 vdda q_p vss rppd w=1u l={lrl}
xrl2 vdda q_n vss rppd w=1u l={lrl}
xcw1 q_p vss cparasitic c=2f
xcw2 q_n vss cparasitic c=2f
xcw3 ed vss cparasitic c=0.5f
xcw4 eh vss cparasitic c=0.5f
.ends phmux_latch

* positive-edge D flop: master open while ck low, slave open while ck high
.subckt phmux_dff vdda vss d_p d_n ck_p ck_n q_p q_n vtbl lrl=6.51u lre=3.42u
xm vdda vss d_p d_n ck_n ck_p m_p m_n vtbl phmux_latch lrl={lrl} lre={lre}
xs vdda vss m_p m_n ck_p ck_n q_p q_n vtbl phmux_latch lrl={lrl} lre={lre}
xcw1 m_p vss cparasitic c=2f
xcw2 m_n vss cparasitic c=2f
.ends phmux_dff

* 2:1 mux, y = a while s_p > s_n, else b (data at L1, select at L2)
.subckt phmux_mux2 vdda vss a_p a_n b_p b_n s_p s_n y_p y_n vtbl lrl=6.51u lre=3.42u
xqa1 y_n a_p ea vss npn13G2 Nx=1
xqa2 y_p a_n ea vss npn13G2 Nx=1
xqb1 y_n b_p eb vss npn13G2 Nx=1
xqb2 y_p b_n eb vss npn13G2 Nx=1
xqs1 ea s_p t vss npn13G2 Nx=1
xqs2 eb s_n t vss npn13G2 Nx=1
xqt t vtbl et vss npn13G2 Nx=1
xre et vss vss rppd w=1u l={lre}
xrl1 vdda y_p vss rppd w=1u l={lrl}
xrl2 vdda y_n vss rppd w=1u l={lrl}
xcw1 y_p vss cparasitic c=2f
xcw2 y_n vss cparasitic c=2f
xcw3 ea vss cparasitic c=0.5f
xcw4 eb vss cparasitic c=0.5f
.ends phmux_mux2

* emitter-follower pair L1 -> L2 with rppd pull-downs (w=0.5u, length lr): 2.45 V / R;
* resistors, not npn sinks, since a sink there would see Vce ~2.2 V (kit vce_max 1.6 V)
.subckt phmux_ef vdda vss a_p a_n y_p y_n lr=23.6u
xq1 vdda a_p y_p vss npn13G2 Nx=1
xq2 vdda a_n y_n vss npn13G2 Nx=1
xr1 y_p vss vss rppd w=0.5u l={lr}
xr2 y_n vss vss rppd w=0.5u l={lr}
.ends phmux_ef

* the same with rhigh pull-downs (w=0.5u: 1619 ohm/sq + 320 ohm heads, tables res_sheet), for
* static, slow or dummy lines: low current in a short resistor
.subckt phmux_efs vdda vss a_p a_n y_p y_n lr=15u
xq1 vdda a_p y_p vss npn13G2 Nx=1
xq2 vdda a_n y_n vss npn13G2 Nx=1
xr1 y_p vss vss rhigh w=0.5u l={lr}
xr2 y_n vss vss rhigh w=0.5u l={lr}
.ends phmux_efs

* VDDD CMOS -> L1 level shifter: a kit inverter makes the complement, an hv nmos pair (gates
* 0/1.2 V, drains on the 3.3 V loads) steers the current set by its source rppd
.subckt phmux_ls vdda vddd vss a y_p y_n lrl=13.35u lrs=5u wn=8u
xinv ab a vddd vss sg13g2_inv_1
xm1 y_n a s vss sg13_hv_nmos w={wn} l=0.45u ng=2
xm2 y_p ab s vss sg13_hv_nmos w={wn} l=0.45u ng=2
xrs s vss vss rppd w=0.5u l={lrs}
xrl1 vdda y_p vss rppd w=1u l={lrl}
xrl2 vdda y_n vss rppd w=1u l={lrl}
xcw1 y_p vss cparasitic c=2f
xcw2 y_n vss cparasitic c=2f
.ends phmux_ls

*------------------------------------------------------------------------------------------
* phmux: top level
*------------------------------------------------------------------------------------------
.subckt phmux vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc
+ p2 p1 p0 ib ck0_p ck0_n ck2_p ck2_n div_p div_n
xbias vdda vss ib vtb vtbl vcas phmux_bias

* --- phase buffers: m<k> carries phi k; stage k feeds phi k (p, n) and phi k+4 (n, p)
xbm0 vdda vss ph0_p ph0_n vtb vcas m0_p m0_n phmux_phbuf
xbm4 vdda vss ph0_n ph0_p vtb vcas m4_p m4_n phmux_phbuf
xbm1 vdda vss ph1_p ph1_n vtb vcas m1_p m1_n phmux_phbuf
xbm5 vdda vss ph1_n ph1_p vtb vcas m5_p m5_n phmux_phbuf
xbm2 vdda vss ph2_p ph2_n vtb vcas m2_p m2_n phmux_phbuf
xbm6 vdda vss ph2_n ph2_p vtb vcas m6_p m6_n phmux_phbuf
xbm3 vdda vss ph3_p ph3_n vtb vcas m3_p m3_n phmux_phbuf
xbm7 vdda vss ph3_n ph3_p vtb vcas m7_p m7_n phmux_phbuf
* auxiliary buffers: each drives its external load (or a dummy of it) and two follower pairs
* (or dummies): stage 0 -> ck0 (prescaler), phi0/phi4 ladder clock; stage 2 -> ck2 (output
* buffer), phi2/phi6 ladder clock, select-chain clock; stages 1 and 3 -> dummies
xba0 vdda vss ph0_p ph0_n vtb vcas ck0_p ck0_n phmux_phbuf
xba1 vdda vss ph1_p ph1_n vtb vcas a1_p a1_n phmux_phbuf
xba2 vdda vss ph2_p ph2_n vtb vcas ck2_p ck2_n phmux_phbuf
xba3 vdda vss ph3_p ph3_n vtb vcas a3_p a3_n phmux_phbuf
* ladder clocks at L2: c0 = phi0 (p) / phi4 (n), c2 = phi2 / phi6, 150 uA a side (rppd 16.3 k):
* 4 and 6 latch clock pairs (~25 fF with wire: 0.35 V fall in ~60 ps, a quarter of the
* fastest period); the select chain's clock cs = phi2 / phi6, 50 uA (rhigh 49 k): its hops are
* whole periods
xefc0 vdda vss ck0_p ck0_n c0_p c0_n phmux_ef lr=31.9u
xefc2 vdda vss ck2_p ck2_n c2_p c2_n phmux_ef lr=31.9u
xefcs vdda vss ck2_p ck2_n cs_p cs_n phmux_efs lr=15u
* dummies, 20 uA (rhigh 122 k): a follower's input is Cbc plus Cbe over its loop gain, 1.88 fF
* at 50 uA and at 200 uA alike (t_cin.sp), so a low current copies the load. The dummies of the
* prescaler's and output buffer's clock inputs are followers until those blocks are drawn.
* The cascode makes all of it invisible to the ring: 37 fF more on a buffer's output moved its
* input by 0.002 fF (t_cin.sp).
xd0b vdda vss ck0_p ck0_n d0b_p d0b_n phmux_efs lr=37.7u
xd1x vdda vss a1_p a1_n d1x_p d1x_n phmux_efs lr=37.7u
xd1a vdda vss a1_p a1_n d1a_p d1a_n phmux_efs lr=37.7u
xd1b vdda vss a1_p a1_n d1b_p d1b_n phmux_efs lr=37.7u
xd3x vdda vss a3_p a3_n d3x_p d3x_n phmux_efs lr=37.7u
xd3a vdda vss a3_p a3_n d3a_p d3a_n phmux_efs lr=37.7u
xd3b vdda vss a3_p a3_n d3b_p d3b_n phmux_efs lr=37.7u
* --- wire loads of the clock distribution
xcw_c0p c0_p vss cparasitic c=10f
xcw_c0n c0_n vss cparasitic c=10f
xcw_c2p c2_p vss cparasitic c=12f
xcw_c2n c2_n vss cparasitic c=12f
xcw_csp cs_p vss cparasitic c=8f
xcw_csn cs_n vss cparasitic c=8f
xcw_k0p ck0_p vss cparasitic c=5f
xcw_k0n ck0_n vss cparasitic c=5f
xcw_k2p ck2_p vss cparasitic c=5f
xcw_k2n ck2_n vss cparasitic c=5f
xcw_a1p a1_p vss cparasitic c=5f
xcw_a1n a1_n vss cparasitic c=5f
xcw_a3p a3_p vss cparasitic c=5f
xcw_a3n a3_n vss cparasitic c=5f

* --- TC retimer: tc shifted to L1 (~190 uA into 1.75 k: hv nmos 2 x 3 um, source rppd 0.9 k;
* the current moves -30/+40 % over the corners with the hv threshold, t_ls2.sp; tc to tcl
* 118 ps at tt, 159-185 ps slow, t_ls3.sp: 2 x 8 um gave 172 ps), taken by rtc on pck rising
* (200 uA: clk-q 29 ps, t_ff.sp); pck to L2 by its follower (150 uA)
xlstc vdda vddd vss tc tcl_p tcl_n phmux_ls lrl=6.54u lrs=1.5u wn=6u
xefp vdda vss pck_p pck_n pk_p pk_n phmux_ef lr=31.9u
xrtc vdda vss tcl_p tcl_n pk_p pk_n rtc_p rtc_n vtbl phmux_dff lrl=6.54u lre=3.43u
xcw_pkp pk_p vss cparasitic c=5f
xcw_pkn pk_n vss cparasitic c=5f
xcw_tcp tcl_p vss cparasitic c=5f
xcw_tcn tcl_n vss cparasitic c=5f

* --- ladder (R1), every rung 200 uA. r4 on phi4: its setup and rtc's clk-q set the pck -> phi4
* hop. r6 on phi6 takes r4's master latch, settled since before phi4 rose, so that its quarter
* period hop has T/4 plus that lead rather than T/4 less a clk-q. r0 on phi0 from r4 and r2 on
* phi2 from r6 hop half a period. The rungs' launch (aux buffer, follower, clk-q) and the rung
* select must together match the multiplexer path of the final flop's clock (buffer, three
* cells, follower: ~115 ps), so that the final flop has ~T/2 of setup and of hold: with 100 uA
* rungs and rung select the data came 120 ps after it and the setup at 3.2 GHz fell to 32 ps,
* pushing the P = 6 edge 8.9 ps late (Design failures).
xr4m vdda vss rtc_p rtc_n c0_p c0_n r4m_p r4m_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr4s vdda vss r4m_p r4m_n c0_n c0_p r4_p r4_n vtbl phmux_latch lrl=6.54u lre=3.43u
xr6 vdda vss r4m_p r4m_n c2_n c2_p r6_p r6_n vtbl phmux_dff lrl=6.54u lre=3.43u
xr0 vdda vss r4_p r4_n c0_p c0_n r0_p r0_n vtbl phmux_dff lrl=6.54u lre=3.43u
xr2 vdda vss r6_p r6_n c2_p c2_n r2_p r2_n vtbl phmux_dff lrl=6.54u lre=3.43u
xcw_r4mp r4m_p vss cparasitic c=5f
xcw_r4mn r4m_n vss cparasitic c=5f
xcw_r4p r4_p vss cparasitic c=5f
xcw_r4n r4_n vss cparasitic c=5f
xcw_r6p r6_p vss cparasitic c=5f
xcw_r6n r6_n vss cparasitic c=5f
xcw_r0p r0_p vss cparasitic c=5f
xcw_r0n r0_n vss cparasitic c=5f
xcw_r2p r2_p vss cparasitic c=5f
xcw_r2n r2_n vss cparasitic c=5f

* --- select chain: s1, s2, s3 on phi2, one period each (50 uA); the select register takes P
* on s3 falling, r2 fall + 3 T: at 4.4 GHz and P = 7 that is still after DIV + 0.9 ns
xs1 vdda vss r2_p r2_n cs_p cs_n s1_p s1_n vtbl phmux_dff lrl=26.98u lre=17.35u
xs2 vdda vss s1_p s1_n cs_p cs_n s2_p s2_n vtbl phmux_dff lrl=26.98u lre=17.35u
xs3 vdda vss s2_p s2_n cs_p cs_n s3_p s3_n vtbl phmux_dff lrl=26.98u lre=17.35u
xefs vdda vss s3_p s3_n sk_p sk_n phmux_efs lr=15u
xcw_skp sk_p vss cparasitic c=8f
xcw_skn sk_n vss cparasitic c=8f

* --- select register: p<2:0> shifted to L1 (50 uA, source rppd 6.2 k, load 7 k: static
* lines), taken on s3 falling (the flops see sk_n as their clock), 50 uA flops
xls0 vdda vddd vss p0 pl0_p pl0_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls1 vdda vddd vss p1 pl1_p pl1_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls2 vdda vddd vss p2 pl2_p pl2_n phmux_ls lrl=26.98u lrs=12u wn=4u
xsr0 vdda vss pl0_p pl0_n sk_n sk_p q0_p q0_n vtbl phmux_dff lrl=26.98u lre=17.35u
xsr1 vdda vss pl1_p pl1_n sk_n sk_p q1_p q1_n vtbl phmux_dff lrl=26.98u lre=17.35u
xsr2 vdda vss pl2_p pl2_n sk_n sk_p q2_p q2_n vtbl phmux_dff lrl=26.98u lre=17.35u
* select lines at L2: static, 15 uA followers (rhigh 163 k)
xefq0 vdda vss q0_p q0_n sel0_p sel0_n phmux_efs lr=50.3u
xefq1 vdda vss q1_p q1_n sel1_p sel1_n phmux_efs lr=50.3u
xefq2 vdda vss q2_p q2_n sel2_p sel2_n phmux_efs lr=50.3u
xcw_s0p sel0_p vss cparasitic c=15f
xcw_s0n sel0_n vss cparasitic c=15f
xcw_s1p sel1_p vss cparasitic c=20f
xcw_s1n sel1_n vss cparasitic c=20f
xcw_s2p sel2_p vss cparasitic c=10f
xcw_s2n sel2_n vss cparasitic c=10f

* --- 8:1 multiplexer: P0 picks within pairs, P1 within halves, P2 between halves; 150 uA
* (cells drive ~12 fF: 2.33 k x 12 fF = 28 ps, tables cml_delay: 1 unit, 0.3-0.4 V, 200 uA,
* 20 fF -> 30-38 ps)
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
* phi_P to L2 for the final flop's clock, 150 uA
xeff vdda vss fp_p fp_n fk_p fk_n phmux_ef lr=31.9u
xcw_fkp fk_p vss cparasitic c=5f
xcw_fkn fk_n vss cparasitic c=5f

* --- rung select by P<2:1>, 200 uA (its delay is in the final flop's setup, see the ladder)
xda vdda vss r6_p r6_n r4_p r4_n sel1_p sel1_n da_p da_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xdb vdda vss r2_p r2_n r0_p r0_n sel1_p sel1_n db_p db_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xdc vdda vss db_p db_n da_p da_n sel2_p sel2_n dd_p dd_n vtbl phmux_mux2 lrl=6.54u lre=3.43u
xcw_dap da_p vss cparasitic c=5f
xcw_dan da_n vss cparasitic c=5f
xcw_dbp db_p vss cparasitic c=5f
xcw_dbn db_n vss cparasitic c=5f
xcw_ddp dd_p vss cparasitic c=5f
xcw_ddn dd_n vss cparasitic c=5f

* --- final flop on phi_P: DIV to the divider's cml2cmos (VDDA CML), 200 uA
xfin vdda vss dd_p dd_n fk_p fk_n div_p div_n vtbl phmux_dff lrl=6.54u lre=3.43u
.ends phmux
