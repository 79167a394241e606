*------------------------------------------------------------------------------------------------
* loop_start: running ring and divider path for run B
*------------------------------------------------------------------------------------------------
* The measuring script writes ics.inc (the loop's operating point for the bias, the regulator and
* the ring, with the ring's kick) and sets iit (the tune current of that operating point) and
* tlast. The deck saves only the time points after tlast.

.param iit=400u tlast=7.95n

Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.1
Ven en_s 0 {vddd}
xben en en_s vddd 0 sg13g2_buf_1

xbias vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo

* tune current
* a bench source from VREG at the operating point's current, as in the ring bench
Iit vreg itune {iit}
Rit vreg itune 1meg
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcitw itune 0 cparasitic c=10f

* divider path
* as top/fracn_top.sp, with the counters' mc and tc and the select P held low as in the ring bench:
* ngspice finds no operating point with the counters here (their prescaler clock sits at its
* balanced point), so their start comes from benches/counters_start.sp
Vlo lo 0 0
xmux vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n lo lo lo lo ib_phmux
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n lo ib_presc pck_p pck_n presc
xdivc vdda vddd 0 div_p div_n ib_div divclk cml2cmos
xob vdda vddd 0 ck2_p ck2_n ib_ob clkout outbuf
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xcdivclk divclk 0 cparasitic c=30f
Cload clkout 0 100f

* bias sinks
* the bias outputs that feed no block here sink into diode-connected kit devices
xsink1 ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u
xsink2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u
xsink5 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=2u l=2u

* start
* hold the operating point as .ic through Newton, without uic
.include ics.inc
.option method=trap
.tran 6.25p 8n {tlast} 6.25p
.control
set filetype=binary
* the transient fallback off: a failed held point stops the run
optran 1 1 1 0 0 0
run
write loop_start.raw
.endc
