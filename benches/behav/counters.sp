* ------------------------------------------------------------------------------------------
* counters_bhv: behavioural pulse-swallow counters with the P shadow
* ------------------------------------------------------------------------------------------
* q counts pck down from PC to 1 and reloads there (load, also tc); the swallow bit holds mc
* high for the cycle after the reload, so a cycle is C VCO periods.
.subckt counters_bhv vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib mc tc ps2 ps1 ps0 dly=40p
Rib ib vss 40k
Bpk pkd vss V = v(pck_p) - v(pck_n)
Apk [pkd] [ck] counters_bhv_adcd
Ac [c5 c4 c3 c2 c1 c0] [d5 d4 d3 d2 d1 d0] counters_bhv_adc
Azero zero counters_bhv_zero
* load: q == 1
Ald [q0 ~q1 ~q2 ~q3 ~q4 ~q5] load counters_bhv_and
* borrow chain and toggles
At0 q0 t0 counters_bhv_inv
Ab1 q0 bw1 counters_bhv_inv
At1 [q1 bw1] t1 counters_bhv_xor
Ab2 [q0 q1] bw2 counters_bhv_nor
At2 [q2 bw2] t2 counters_bhv_xor
Ab3 [q0 q1 q2] bw3 counters_bhv_nor
At3 [q3 bw3] t3 counters_bhv_xor
Ab4 [q0 q1 q2 q3] bw4 counters_bhv_nor
At4 [q4 bw4] t4 counters_bhv_xor
Ab5 [q0 q1 q2 q3 q4] bw5 counters_bhv_nor
At5 [q5 bw5] t5 counters_bhv_xor
Ala0 [load d1] la0 counters_bhv_and
Alb0 [~load t0] lb0 counters_bhv_and
Ad0 [la0 lb0] n0 counters_bhv_or
Aq0 n0 ck NULL NULL q0 qb0 counters_bhv_ff
Ala1 [load d2] la1 counters_bhv_and
Alb1 [~load t1] lb1 counters_bhv_and
Ad1 [la1 lb1] n1 counters_bhv_or
Aq1 n1 ck NULL NULL q1 qb1 counters_bhv_ff
Ala2 [load d3] la2 counters_bhv_and
Alb2 [~load t2] lb2 counters_bhv_and
Ad2 [la2 lb2] n2 counters_bhv_or
Aq2 n2 ck NULL NULL q2 qb2 counters_bhv_ff
Ala3 [load d4] la3 counters_bhv_and
Alb3 [~load t3] lb3 counters_bhv_and
Ad3 [la3 lb3] n3 counters_bhv_or
Aq3 n3 ck NULL NULL q3 qb3 counters_bhv_ff
Ala4 [load d5] la4 counters_bhv_and
Alb4 [~load t4] lb4 counters_bhv_and
Ad4 [la4 lb4] n4 counters_bhv_or
Aq4 n4 ck NULL NULL q4 qb4 counters_bhv_ff
Ala5 [load zero] la5 counters_bhv_and
Alb5 [~load t5] lb5 counters_bhv_and
Ad5 [la5 lb5] n5 counters_bhv_or
Aq5 n5 ck NULL NULL q5 qb5 counters_bhv_ff
Asw0 [load d0] nsw counters_bhv_and
Asw nsw ck NULL NULL sw swb counters_bhv_ff
* P shadow, loaded at the reload
Ap [p2 p1 p0] [e2 e1 e0] counters_bhv_adc
Aha0 [load e0] ha0 counters_bhv_and
Ahb0 [~load h0] hb0 counters_bhv_and
Ahd0 [ha0 hb0] hn0 counters_bhv_or
Ah0 hn0 ck NULL NULL h0 hq0 counters_bhv_ff
Aha1 [load e1] ha1 counters_bhv_and
Ahb1 [~load h1] hb1 counters_bhv_and
Ahd1 [ha1 hb1] hn1 counters_bhv_or
Ah1 hn1 ck NULL NULL h1 hq1 counters_bhv_ff
Aha2 [load e2] ha2 counters_bhv_and
Ahb2 [~load h2] hb2 counters_bhv_and
Ahd2 [ha2 hb2] hn2 counters_bhv_or
Ah2 hn2 ck NULL NULL h2 hq2 counters_bhv_ff
Aout [sw load h2 h1 h0] [mc tc ps2 ps1 ps0] counters_bhv_dac
.model counters_bhv_adcd adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=5p fall_delay=5p)
.model counters_bhv_adc adc_bridge(in_low={0.5*vddd-0.05} in_high={0.5*vddd+0.05} rise_delay=5p fall_delay=5p)
.model counters_bhv_zero d_pulldown(load=0)
.model counters_bhv_and d_and(rise_delay=5p fall_delay=5p)
.model counters_bhv_nor d_nor(rise_delay=5p fall_delay=5p)
.model counters_bhv_or d_or(rise_delay=5p fall_delay=5p)
.model counters_bhv_xor d_xor(rise_delay=5p fall_delay=5p)
.model counters_bhv_inv d_inverter(rise_delay=5p fall_delay=5p)
.model counters_bhv_ff d_dff(clk_delay={dly} ic=0 rise_delay=5p fall_delay=5p)
.model counters_bhv_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=30p t_fall=30p)
.ends counters_bhv
