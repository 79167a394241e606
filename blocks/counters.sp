* ------------------------------------------------------------------------------------------
* counters: TSPC program and swallow counters with the P shadow
* ------------------------------------------------------------------------------------------

* ==========================================================================================
* TSPC flops
* ==========================================================================================
* Yuan-Svensson positive edge, lv devices at l=0.13u: lv nmos 0.38 mA/um and lv pmos 0.17 mA/um
* at |Vgs| = 1.2 V (tables gmid_lvn, gmid_lvp), so the 2-4 fF internal nodes move in 10-20 ps.
* The dynamic nodes hold at most one pck period (under 2 ns at the slowest pck).
.subckt counters_tspc vddd vss d ck q
xm1 n1 d vddd vddd sg13_lv_pmos w=1u l=0.13u
xm2 x ck n1 vddd sg13_lv_pmos w=1u l=0.13u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4 y ck vddd vddd sg13_lv_pmos w=1u l=0.13u
xm5 y x n2 vss sg13_lv_nmos w=1u l=0.13u
xm6 n2 ck vss vss sg13_lv_nmos w=1u l=0.13u
xm7 qb y vddd vddd sg13_lv_pmos w=1.5u l=0.13u
xm8 qb ck n3 vss sg13_lv_nmos w=1u l=0.13u
xm9 n3 y vss vss sg13_lv_nmos w=1u l=0.13u
xo q qb vddd vss sg13g2_inv_2
xwq q vss cparasitic c=2f
.ends counters_tspc

* stronger second and last stages for ld and tc
.subckt counters_tspc4 vddd vss d ck q
xm1 n1 d vddd vddd sg13_lv_pmos w=1u l=0.13u
xm2 x ck n1 vddd sg13_lv_pmos w=1u l=0.13u
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u
xm4 y ck vddd vddd sg13_lv_pmos w=2u l=0.13u
xm5 y x n2 vss sg13_lv_nmos w=3u l=0.13u
xm6 n2 ck vss vss sg13_lv_nmos w=3u l=0.13u
xm7 qb y vddd vddd sg13_lv_pmos w=4u l=0.13u
xm8 qb ck n3 vss sg13_lv_nmos w=2u l=0.13u
xm9 n3 y vss vss sg13_lv_nmos w=2u l=0.13u
xo q qb vddd vss sg13g2_inv_4
xwq q vss cparasitic c=3f
.ends counters_tspc4

* inverting flop for mc
* Take mc from qb with no inverter after it (D comes inverted): mc falls one stage after ck and
* rises two, which keeps mb 124.5 ps ahead of the retiming flop's clock at slow, -40 C (bench
* divider, schematic, clean-clone run of 26bf5ec).
* qb floats for the half period that ck is low, high or low. mc is never high in two periods
* running, so qb never has to stay high through a rising ck, where y's precharge would pull it
* down for a moment.
* pull-up 12u, pull-downs 6u: qb carries the prescaler's hv switch gate, 20 to 38 fF over mc's
* swing (gmid_hvn L=0.45u: 1.0 to 1.9 fF/um), and 10 fF of wire; lv pmos 0.17 and lv nmos
* 0.38 mA/um at 1.2 V (gmid_lvp, gmid_lvn). Wider output devices load ck more than they gain
* (Design failures, section 6).
* second stage 8u into y's 26 fF (12u pmos, 6u nmos at 1.4 and 1.6 fF/um, gmid_lvp, gmid_lvn),
* the ratio of counters_tspc4's 3u into 6u of gate; first stage 3u / 1.5u into m5's 8u
.subckt counters_tspc_inverting vddd vss d ck qb
xm1 n1 d vddd vddd sg13_lv_pmos w=3u l=0.13u
xm2 x ck n1 vddd sg13_lv_pmos w=3u l=0.13u
xm3 x d vss vss sg13_lv_nmos w=1.5u l=0.13u
xm4 y ck vddd vddd sg13_lv_pmos w=4u l=0.13u
xm5 y x n2 vss sg13_lv_nmos w=8u l=0.13u
xm6 n2 ck vss vss sg13_lv_nmos w=8u l=0.13u
xm7 qb y vddd vddd sg13_lv_pmos w=12u l=0.13u
xm8 qb ck n3 vss sg13_lv_nmos w=6u l=0.13u
xm9 n3 y vss vss sg13_lv_nmos w=6u l=0.13u
xwq qb vss cparasitic c=3f
.ends counters_tspc_inverting

* ==========================================================================================
* counters
* ==========================================================================================
* One cycle is PC = c5..c1 periods of pck. mc = c0 for the period after the reload, and the
* prescaler applies it one period later, so a cycle lasts (PC-1)*2T + (2+S)*T = C*T.
.subckt counters vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib mc tc ps2 ps1 ps0

* ---- clocks
* Clock mc, ld and tc on ck itself (the modulus loop), and the state flops on ckl, two inverters
* later, so that ld reaches their muxes one clock-to-q after ckl's edge (hold).
xcv   vdda vddd vss pck_p pck_n ib ck cml2cmos
xwck  ck vss cparasitic c=5f
xck1  ckb ck vddd vss sg13g2_inv_4
* inv_8 for the ckl net: eight flops of 4-8 fF gate (tables cgg_w) and 15 fF of wire
xck2  ckl ckb vddd vss sg13g2_inv_8
xwckl ckl vss cparasitic c=15f

* ---- program counter
* A 5-bit maximal LFSR (x^5 + x^3 + 1), not a binary counter: each flop's data path is one xor
* and a NAND-NAND 2:1 mux. A binary down counter of kit cells missed 435 ps at tt (Design failures).
xf0 vddd vss n0 ckl q0 counters_tspc
xf1 vddd vss n1 ckl q1 counters_tspc
xf2 vddd vss n2 ckl q2 counters_tspc
xf3 vddd vss n3 ckl q3 counters_tspc
xf4 vddd vss n4 ckl q4 counters_tspc
xfb fb q4 q2 vddd vss sg13g2_xor2_1

* next state n_k = ld ? r_k : shift_k
* inv_2 for ldb: eight nand inputs (state and shadow)
xldb ldb ld vddd vss sg13g2_inv_2
xa0 a0 ld r0 vddd vss sg13g2_nand2_1
xa1 a1 ld r1 vddd vss sg13g2_nand2_1
xa2 a2 ld r2 vddd vss sg13g2_nand2_1
xa3 a3 ld r3 vddd vss sg13g2_nand2_1
xa4 a4 ld r4 vddd vss sg13g2_nand2_1
xb0 b0 ldb fb vddd vss sg13g2_nand2_1
xb1 b1 ldb q0 vddd vss sg13g2_nand2_1
xb2 b2 ldb q1 vddd vss sg13g2_nand2_1
xb3 b3 ldb q2 vddd vss sg13g2_nand2_1
xb4 b4 ldb q3 vddd vss sg13g2_nand2_1
xn0 n0 a0 b0 vddd vss sg13g2_nand2_1
xn1 n1 a1 b1 vddd vss sg13g2_nand2_1
xn2 n2 a2 b2 vddd vss sg13g2_nand2_1
xn3 n3 a3 b3 vddd vss sg13g2_nand2_1
xn4 n4 a4 b4 vddd vss sg13g2_nand2_1

* ---- terminal count
* ld is high while the state is 01010, set one period ahead from 10101. The lock-up state 00000
* also sets it, so the counter leaves that state after one reload.
xd1 d1 q4 q2 q0 vddd vss sg13g2_nand3_1
xd2 d2 q3 q1 vddd vss sg13g2_nor2_1
xd3 pre d1 d2 vddd vss sg13g2_nor2b_1
xd4 d4 q4 q3 q2 vddd vss sg13g2_nor3_1
xd5 d5 q1 q0 vddd vss sg13g2_nor2_1
xd6 zer d4 d5 vddd vss sg13g2_and2_1
xd7 dl pre zer vddd vss sg13g2_or2_1
* inv_4 output: ld drives ten inputs
xfl vddd vss dl ck ld counters_tspc4

* swallow, mc = c0 after the reload
* nand2: the mc flop inverts
xs1 dmb ld c0 vddd vss sg13g2_nand2_1
xfm vddd vss dmb ck mc counters_tspc_inverting

* tc out, a copy of the ld flop with no buffer after it
xft vddd vss dl ck tc counters_tspc4

* ---- P shadow
* Load p on the reload edge of the state flops, so that C[n+2] and P[n+2] are taken at one
* moment; hold it for the cycle through the same NAND-NAND mux. phmux's select register copies
* ps at the fall of r6', after the next divider edge.
xh0  vddd vss h0 ckl ps0 counters_tspc
xh1  vddd vss h1 ckl ps1 counters_tspc
xh2  vddd vss h2 ckl ps2 counters_tspc
xha0 ha0 ld p0 vddd vss sg13g2_nand2_1
xha1 ha1 ld p1 vddd vss sg13g2_nand2_1
xha2 ha2 ld p2 vddd vss sg13g2_nand2_1
xhb0 hb0 ldb ps0 vddd vss sg13g2_nand2_1
xhb1 hb1 ldb ps1 vddd vss sg13g2_nand2_1
xhb2 hb2 ldb ps2 vddd vss sg13g2_nand2_1
xhn0 h0 ha0 hb0 vddd vss sg13g2_nand2_1
xhn1 h1 ha1 hb1 vddd vss sg13g2_nand2_1
xhn2 h2 ha2 hb2 vddd vss sg13g2_nand2_1

* ---- reload ROM
* The LFSR state PC-1 steps before 01010, from PC = c5..c1, of kit NAND gates minimised over
* PC = 6..20 (C from 13 to 40). c5..c1 pass an inverter, a nand3, a nand4 and the mux's two
* nands, so they must settle about five gate delays before the reload edge (an estimate).
* reload state of each PC, as q4..q0
*   6 10111, 7 11011, 8 01101, 9 00110, 10 00011, 11 10001, 12 11000, 13 11100, 14 11110,
*   15 11111, 16 01111, 17 00111, 18 10011, 19 11001, 20 01100
xc1 c1b c1 vddd vss sg13g2_inv_1
xc2 c2b c2 vddd vss sg13g2_inv_1
xc3 c3b c3 vddd vss sg13g2_inv_1
xc4 c4b c4 vddd vss sg13g2_inv_1
xc5 c5b c5 vddd vss sg13g2_inv_1
* r0 = (c1 & c2) | (~c1 & ~c3) | (~c3 & ~c4) | (~c4 & ~c5)
xr0t0 r0t0 c1 c2 vddd vss sg13g2_nand2_1
xr0t1 r0t1 c1b c3b vddd vss sg13g2_nand2_1
xr0t2 r0t2 c3b c4b vddd vss sg13g2_nand2_1
xr0t3 r0t3 c4b c5b vddd vss sg13g2_nand2_1
xr0s r0 r0t0 r0t1 r0t2 r0t3 vddd vss sg13g2_nand4_1
* r1 = (c2 & c3) | (c2 & ~c1) | (c1 & ~c2 & ~c3) | (~c2 & ~c3 & ~c4)
xr1t0 r1t0 c2 c3 vddd vss sg13g2_nand2_1
xr1t1 r1t1 c2 c1b vddd vss sg13g2_nand2_1
xr1t2 r1t2 c1 c2b c3b vddd vss sg13g2_nand3_1
xr1t3 r1t3 c2b c3b c4b vddd vss sg13g2_nand3_1
xr1s r1 r1t0 r1t1 r1t2 r1t3 vddd vss sg13g2_nand4_1
* r2 = (c1 & c3 & c4) | (~c2 & ~c3) | (c2 & c3 & ~c1) | (c3 & ~c1 & ~c4)
xr2t0 r2t0 c1 c3 c4 vddd vss sg13g2_nand3_1
xr2t1 r2t1 c2b c3b vddd vss sg13g2_nand2_1
xr2t2 r2t2 c2 c3 c1b vddd vss sg13g2_nand3_1
xr2t3 r2t3 c3 c1b c4b vddd vss sg13g2_nand3_1
xr2s r2 r2t0 r2t1 r2t2 r2t3 vddd vss sg13g2_nand4_1
* r3 = (c3 & c4) | (~c1 & ~c2) | (c1 & c2 & ~c4)
xr3t0 r3t0 c3 c4 vddd vss sg13g2_nand2_1
xr3t1 r3t1 c1b c2b vddd vss sg13g2_nand2_1
xr3t2 r3t2 c1 c2 c4b vddd vss sg13g2_nand3_1
xr3s r3 r3t0 r3t1 r3t2 vddd vss sg13g2_nand3_1
* r4 = (c1 & c2) | (c2 & ~c4) | (c3 & ~c5)
xr4t0 r4t0 c1 c2 vddd vss sg13g2_nand2_1
xr4t1 r4t1 c2 c4b vddd vss sg13g2_nand2_1
xr4t2 r4t2 c3 c5b vddd vss sg13g2_nand2_1
xr4s r4 r4t0 r4t1 r4t2 vddd vss sg13g2_nand3_1
.ends counters
