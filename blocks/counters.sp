* counters: program and swallow counters of the pulse-swallow divider, TSPC on VDDD (aucoresynth, IHP SG13G2)
*
*   counters vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc
*
* pck_p/n   VDDA CML from the prescaler, converted to the CMOS clock ck by a cml2cmos inside
* c5..c0    C (VDDD CMOS, from kit buffers): PC = C>>1 = c5..c1, S = C&1 = c0; C from 13 to 40
* ib        20 uA from the bias block, for the converter
* mc        to the prescaler: high = divide by 3 (VDDD CMOS)
* tc        to phmux: high for one pck period, the last of each cycle; it changes only after a
*           rising edge of ck (pck), and phmux takes it on the next rising edge of pck, which is
*           also the reload edge where c5..c0 are loaded.
*
* One cycle is PC periods of pck. mc = c0 for the period after the reload; the prescaler retimes
* mc on its next pck edge and applies it to the period after that, so the third period of the
* cycle is 3T when S = 1 and every other period is 2T: a cycle lasts (PC-1)*2T + (2+S)*T = C*T.
*
* Program counter: a 5-bit maximal LFSR (x^5 + x^3 + 1: n_k = q_(k-1), n_0 = q4 xor q2), not a binary
* counter: its next state is a wire or one xor, so each flop's data path is one xor and a
* NAND-NAND 2:1 mux (reload or shift). A binary down counter with kit cells (nor4, xor, mux2 after
* the flops) missed 435 ps at tt: see Design failures. The reload value is the LFSR state that
* lies PC-1 steps before the terminal state 01010; a ROM of kit NAND gates makes it from c5..c1
* (minimised over PC = 6..20 with the rest as don't-care, so C from 13 to 40 only). c5..c1 reach the
* reload through this ROM (inverter, nand3, nand4, then the mux's two nands): they must settle that
* long, about five gate delays (an estimate, not measured), before the reload edge.
* ld is high while the state is 01010, set one period ahead from 10101 (the detection is off the
* shift path); the lock-up state 00000 also sets ld, so the counter leaves it after one reload.
* tc is a second flop on the same data as ld; mc is a flop on ld & c0.
*
* Timing: the mc, ld and tc flops are clocked by the converter's output ck itself; the five LFSR
* flops by ckl, ck through two kit inverters (~40 ps later), which drives their 15 fF net. The
* modulus loop is pck edge -> converter -> mc flop -> mc port, and tc is pck edge -> converter ->
* tc flop -> tc port; bench counters_sweep prints both against their budgets (75 % of 2T, and one
* pck period). ld, launched on ck, reaches the LFSR's muxes (on ckl) one clock-to-q after ck,
* later than ckl's edge (hold), and the decode of the LFSR state reaches ld's flop a skew early.
*
* Sizes. TSPC flops (Yuan-Svensson, 9 devices, positive edge) of lv devices at l=0.13u: pmos 1 um,
* nmos 0.5-1 um; the ld, tc and mc flops 2-3x wider in their second and third stages (mc drives
* the prescaler's 20 fF hv switch gate plus 10 fF of wire, on the modulus loop). A 1.2 V lv nmos
* gives 0.38 mA/um and a pmos 0.17 mA/um at |Vgs| = 1.2 V (tables gmid_lvn / gmid_lvp,
* L=0.13u), so the internal nodes (2-4 fF) move in 10-20 ps; the clocked devices load ck with
* ~1.5 fF/um of gate (tables cgg_w), 4-8 fF a flop. The static output of each flop is a kit
* inverter (inv_2; inv_4 for ld, which drives eight inputs, and for tc and mc). The dynamic
* nodes hold for at most one pck period (under 2 ns at the slowest pck of 1.5 GHz / 3).
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuit computes them from w and ng.
* Wire loads: kit cparasitic estimates of the internal routes (ck 5 fF, ckl net 15 fF, state nets 2 fF).

.subckt counters_tspc vddd vss d ck q
* positive-edge TSPC flop, q = d after the rising edge of ck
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

.subckt counters_tspc4 vddd vss d ck q
* the same flop with stronger second and last stages and inv_4, for ld, tc and mc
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

.subckt counters vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc
* pck to CMOS: ck clocks the mc, ld and tc flops (the modulus loop and tc), ckl (two inverters
* later) the LFSR
xcv vdda vddd vss pck_p pck_n ib ck cml2cmos
xwck ck vss cparasitic c=5f
xck1 ckb ck vddd vss sg13g2_inv_4
xck2 ckl ckb vddd vss sg13g2_inv_8
xwckl ckl vss cparasitic c=15f
* LFSR state q4..q0
xf0 vddd vss n0 ckl q0 counters_tspc
xf1 vddd vss n1 ckl q1 counters_tspc
xf2 vddd vss n2 ckl q2 counters_tspc
xf3 vddd vss n3 ckl q3 counters_tspc
xf4 vddd vss n4 ckl q4 counters_tspc
xfb fb q4 q2 vddd vss sg13g2_xor2_1
* next state: n_k = ld ? r_k : shift_k, as nand(nand(ld, r_k), nand(ldb, shift_k))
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
* terminal count: ld high while the state is 01010, set from 10101 (q4 q2 q0 high, q3 q1 low)
* or from the lock-up state 00000
xd1 d1 q4 q2 q0 vddd vss sg13g2_nand3_1
xd2 d2 q3 q1 vddd vss sg13g2_nor2_1
xd3 pre d1 d2 vddd vss sg13g2_nor2b_1
xd4 d4 q4 q3 q2 vddd vss sg13g2_nor3_1
xd5 d5 q1 q0 vddd vss sg13g2_nor2_1
xd6 zer d4 d5 vddd vss sg13g2_and2_1
xd7 dl pre zer vddd vss sg13g2_or2_1
xfl vddd vss dl ck ld counters_tspc4
* swallow: mc = c0 for the period after the reload
xs1 dm ld c0 vddd vss sg13g2_and2_1
xfm vddd vss dm ck mc counters_tspc4
* terminal count out: a copy of the ld flop on ck drives tc itself (no buffer after it)
xft vddd vss dl ck tc counters_tspc4
* reload ROM: the LFSR state PC-1 steps before 01010, from PC = c5..c1 (PC 6..20:
* 6 10111, 7 11011, 8 01101, 9 00110, 10 00011, 11 10001, 12 11000, 13 11100, 14 11110,
* 15 11111, 16 01111, 17 00111, 18 10011, 19 11001, 20 01100, as q4..q0)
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
