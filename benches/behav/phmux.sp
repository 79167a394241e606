* ------------------------------------------------------------------------------------------
* phmux_bhv: behavioural phase multiplexer with its retiming ladder
* ------------------------------------------------------------------------------------------
* dly is the final flop's clock-to-output, the multiplexer bench's edge delay.
.subckt phmux_bhv vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n dly=80p
Rib ib vss 40k
Bck0p ck0_p vss V = v(vdda) - 0.2 + 0.5*(v(ph0_p) - v(ph0_n))
Bck0n ck0_n vss V = v(vdda) - 0.2 - 0.5*(v(ph0_p) - v(ph0_n))
Bck2p ck2_p vss V = v(vdda) - 0.2 + 0.5*(v(ph2_p) - v(ph2_n))
Bck2n ck2_n vss V = v(vdda) - 0.2 - 0.5*(v(ph2_p) - v(ph2_n))
Bd0 d0 vss V = v(ph0_p) - v(ph0_n)
Bd4 d4 vss V = v(ph0_n) - v(ph0_p)
Bd1 d1 vss V = v(ph1_p) - v(ph1_n)
Bd5 d5 vss V = v(ph1_n) - v(ph1_p)
Bd2 d2 vss V = v(ph2_p) - v(ph2_n)
Bd6 d6 vss V = v(ph2_n) - v(ph2_p)
Bd3 d3 vss V = v(ph3_p) - v(ph3_n)
Bd7 d7 vss V = v(ph3_n) - v(ph3_p)
Bdpk dpk vss V = v(pck_p) - v(pck_n)
Aph [d0 d1 d2 d3 d4 d5 d6 d7 dpk] [f0 f1 f2 f3 f4 f5 f6 f7 pck] phmux_bhv_adcd
Alg [tc ps2 ps1 ps0] [dtc dp2 dp1 dp0] phmux_bhv_adc
Art dtc pck NULL NULL rtc rtcb phmux_bhv_ff
Ar4 rtc f4 NULL NULL r4 r4b phmux_bhv_ff
Ar6 r4 f6 NULL NULL r6 r6b phmux_bhv_ff
Ar0 r6 f0 NULL NULL r0 r0b phmux_bhv_ff
Ar2 r0 f2 NULL NULL r2 r2b phmux_bhv_ff
* r4' and r6', then the select register on r6' falling
Ar4p r2 f4 NULL NULL r4p r4pb phmux_bhv_ff
Ar6p r4p f6 NULL NULL r6p r6pb phmux_bhv_ff
As2 dp2 r6pb NULL NULL s2 s2b phmux_bhv_ff
As1 dp1 r6pb NULL NULL s1 s1b phmux_bhv_ff
As0 dp0 r6pb NULL NULL s0 s0b phmux_bhv_ff
Am0 [f0 ~s2 ~s1 ~s0] m0 phmux_bhv_and
Am1 [f1 ~s2 ~s1 s0] m1 phmux_bhv_and
Am2 [f2 ~s2 s1 ~s0] m2 phmux_bhv_and
Am3 [f3 ~s2 s1 s0] m3 phmux_bhv_and
Am4 [f4 s2 ~s1 ~s0] m4 phmux_bhv_and
Am5 [f5 s2 ~s1 s0] m5 phmux_bhv_and
Am6 [f6 s2 s1 ~s0] m6 phmux_bhv_and
Am7 [f7 s2 s1 s0] m7 phmux_bhv_and
Amux [m0 m1 m2 m3 m4 m5 m6 m7] fp phmux_bhv_or
Ad0 [r4 ~s2 ~s1] e0 phmux_bhv_and
Ad1 [r6 ~s2 s1] e1 phmux_bhv_and
Ad2 [r0 s2 ~s1] e2 phmux_bhv_and
Ad3 [r2 s2 s1] e3 phmux_bhv_and
Adat [e0 e1 e2 e3] dd phmux_bhv_or
Afin dd fp NULL NULL dv dvb phmux_bhv_fin
Aout [dv dvb] [div_p div_n] phmux_bhv_dac
.model phmux_bhv_adcd adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=5p fall_delay=5p)
.model phmux_bhv_adc adc_bridge(in_low={0.5*vddd-0.05} in_high={0.5*vddd+0.05} rise_delay=5p fall_delay=5p)
.model phmux_bhv_ff d_dff(clk_delay=30p ic=0 rise_delay=5p fall_delay=5p)
.model phmux_bhv_fin d_dff(clk_delay={dly} ic=0 rise_delay=5p fall_delay=5p)
.model phmux_bhv_and d_and(rise_delay=5p fall_delay=5p)
.model phmux_bhv_or d_or(rise_delay=5p fall_delay=5p)
.model phmux_bhv_dac dac_bridge(out_low={vdd-0.4} out_high={vdd} out_undef={vdd-0.2} t_rise=30p t_fall=30p)
.ends phmux_bhv
