* phmux_timing_body: the circuit and measurements of the phmux timing benches
* (phmux_t2g0.sp, phmux_t3g2.sp, phmux_t4g4.sp set fsel and include this file).
* The phase multiplexer alone, fed by the ring (blocks/ring.sp) at fsel GHz: per-P edge delays,
* the timing margins of every hop (TC -> pck, pck -> phi4, the ladder, rung -> final flop, select
* register against the rungs). Schematic, no layout parasitics. (phmux_power.sp gives the
* current of each part.)
* itune of the ring for each frequency with phmux as its load (benches/ring_tune.sp at tt:
* 231 uA for 2.0 GHz, 400 uA for 3.2 GHz; 4.4 GHz near 605 uA); the run measures T itself
.param itn={fsel < 2.5 ? 231u : (fsel < 3.8 ? 400u : 605u)}
* nominal period (the measurements use the ring's period measured in the run)
.param tnom={1n/fsel}
* P is held for tp: three divider cycles of C = 13
.param tp={39*tnom}
.csparam tp_v={tp}
* the first 40 ns settle the start from zero (P = 0 throughout)
.param tstart=40n ts=40n
.csparam tstart_v={tstart}

* supplies: VDDA and VDDD of the corner; VREG 2.2 V through 1 ohm (stands in for the ldo);
* all ramp up in 2 ns from zero (the run starts from zero, see below)
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vreg vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
* bias: 20 uA for each block from VDDA as the bias block sources it (phmux's with 10 Mohm of
* output resistance)
iib vdda ib 20u
rib vdda ib 10meg
iibp vdda ibp 20u
iibc vdda ibc 20u
iibd vdda ibd 20u
iibo vdda ibo 20u

* the ring; itune from a bench current with 200 k across it (stands in for the band DAC and
* the V-to-I)
vit vit_s 0 pwl(0 0 2n 2.2)
iit vit_s itune pwl(0 0 2n {itn})
rit vit_s itune 200k
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
* the ring-to-phmux route, 5 fF a phase
xcr0p ph0_p 0 cparasitic c=5f
xcr0n ph0_n 0 cparasitic c=5f
xcr1p ph1_p 0 cparasitic c=5f
xcr1n ph1_n 0 cparasitic c=5f
xcr2p ph2_p 0 cparasitic c=5f
xcr2n ph2_n 0 cparasitic c=5f
xcr3p ph3_p 0 cparasitic c=5f
xcr3n ph3_n 0 cparasitic c=5f

* the block
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux

* its loads, as in the loop (top/fracn_top.sp): the prescaler on ck0, the counters on pck
* (C = 13 from bench sources through kit buffers: the shortest count, so the shortest time
* from the select register's change to the next edge), DIV into cml2cmos, ck2 into the output
* buffer with its 100 fF; the wires of top/fracn_top.sp
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ibc mc tc ps2 ps1 ps0 counters
xdivc vdda vddd 0 div_p div_n ibd divclk cml2cmos
xob vdda vddd 0 ck2_p ck2_n ibo clkout outbuf
cload clkout 0 100f
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcps2 ps2 0 cparasitic c=10f
xcps1 ps1 0 cparasitic c=10f
xcps0 ps0 0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f
* C = 13 = 001101
vc1 c1s 0 {vddd}
vc0 c0s 0 0
rc5 c0s c5a 1k
rc4 c0s c4a 1k
rc3 c1s c3a 1k
rc2 c1s c2a 1k
rc1 c0s c1a 1k
rc0 c1s c0a 1k
xbc5 c5 c5a vddd 0 sg13g2_buf_1
xbc4 c4 c4a vddd 0 sg13g2_buf_1
xbc3 c3 c3a vddd 0 sg13g2_buf_1
xbc2 c2 c2a vddd 0 sg13g2_buf_1
xbc1 c1 c1a vddd 0 sg13g2_buf_1
xbc0 c0 c0a vddd 0 sg13g2_buf_1

* P from bench sources (50 ps edges behind 1 k) through kit buffers: P = 0 until ts + 2 tp,
* then P = k from ts + (k+1) tp, k = 1 ... 7. The counters' shadow takes P at the first reload
* after it changes, and the select register copies it after the edge that follows, for the
* edge after that.
vp0 p0s 0 pwl(0 0 {ts+2*tp} 0 {ts+2*tp+50p} {vddd} {ts+3*tp} {vddd} {ts+3*tp+50p} 0 {ts+4*tp} 0
+ {ts+4*tp+50p} {vddd} {ts+5*tp} {vddd} {ts+5*tp+50p} 0 {ts+6*tp} 0 {ts+6*tp+50p} {vddd}
+ {ts+7*tp} {vddd} {ts+7*tp+50p} 0 {ts+8*tp} 0 {ts+8*tp+50p} {vddd})
vp1 p1s 0 pwl(0 0 {ts+3*tp} 0 {ts+3*tp+50p} {vddd} {ts+5*tp} {vddd} {ts+5*tp+50p} 0 {ts+7*tp} 0
+ {ts+7*tp+50p} {vddd})
vp2 p2s 0 pwl(0 0 {ts+5*tp} 0 {ts+5*tp+50p} {vddd})
rp0 p0s p0a 1k
rp1 p1s p1a 1k
rp2 p2s p2a 1k
xbp0 p0 p0a vddd 0 sg13g2_buf_1
xbp1 p1 p1a vddd 0 sg13g2_buf_1
xbp2 p2 p2a vddd 0 sg13g2_buf_1
xcw6 p0 0 cparasitic c=10f
xcw7 p1 0 cparasitic c=10f
xcw8 p2 0 cparasitic c=10f

.option method=trap
.ic v(xring.xsw.vref)=-0.46
* T/200 steps (timing)
.tran {tnom/200} {tstart+9*tp+16*tnom} 0 {tnom/200} uic
.save v(ph0_p) v(ph0_n) v(div_p) v(div_n) v(tc) v(vddd) i(vdda) v(xm.r0_p) v(xm.r0_n) v(xm.fk_p)
+ v(xm.fk_n) v(xm.dd_p) v(xm.dd_n) v(xm.rtc_p) v(xm.rtc_n) v(xm.tcl_p) v(xm.tcl_n) v(xm.pk_p)
+ v(xm.pk_n) v(xm.c0_p) v(xm.c0_n) v(xm.c2_p) v(xm.c2_n) v(xm.r4m_p) v(xm.r4m_n) v(xm.r4_p)
+ v(xm.r4_n) v(xm.r6_p) v(xm.r6_n) v(xm.sk_p) v(xm.sk_n) v(xm.r2_p) v(xm.r2_n)

.control
* the run starts from zero (uic) with the supplies ramping up: the kit's self-heating VBIC
* returns NaN in the first Newton step of an operating point of decks this large. The ring's
* swing reference vref hangs on a 2.4 pF cmim from VREG (~1 us): it starts at -0.46 V, so that
* VREG's 2.2 V step lifts it to its 1.70 V (checked on the ring alone: 1.655 V at 80 ns from
* -0.5 V). Everything else settles within tstart (40 ns).
run
* --- ring period, from 8 periods at the start of the second window
let tw0 = tstart_v + 2*tp_v
meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=$&tw0
meas tran tb when v(ph0_p)=v(ph0_n) rise=8 td=$&tw0
let tper = (tb - ta)/7
let fring_ghz = 1e-9/tper
let period_ps = tper*1e12
print fring_ghz period_ps
let tw1 = tstart_v + tp_v
let tw2 = tstart_v + 9*tp_v
meas tran ivdda avg i(vdda) from=$&tw1 to=$&tw2
let bench_vdda_ma = -ivdda*1e3
print bench_vdda_ma
* --- P = 0: the DIV edge two counter cycles after P changed
let tw = 1*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat0 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc0 = tpk - ttcl
let m_ls0 = ttcl - ttc
let m_hop0 = tc4 - trtc
let m_r60 = tc6 - tr4m
let m_r00 = tc0 - tr4
let m_r20 = tc2 - tr6
let m_fsr0 = tfk - tdd
let m_fsf0 = tfkf - tddf
let m_sdiv0 = ts3f - tdiv
let m_sr20 = ts3f - tr2f
let m_snx0 = tr4n - ts3f
* --- P = 1: the DIV edge two counter cycles after P changed
let tw = 2*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat1 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc1 = tpk - ttcl
let m_ls1 = ttcl - ttc
let m_hop1 = tc4 - trtc
let m_r61 = tc6 - tr4m
let m_r01 = tc0 - tr4
let m_r21 = tc2 - tr6
let m_fsr1 = tfk - tdd
let m_fsf1 = tfkf - tddf
let m_sdiv1 = ts3f - tdiv
let m_sr21 = ts3f - tr2f
let m_snx1 = tr4n - ts3f
* --- P = 2: the DIV edge two counter cycles after P changed
let tw = 3*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat2 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc2 = tpk - ttcl
let m_ls2 = ttcl - ttc
let m_hop2 = tc4 - trtc
let m_r62 = tc6 - tr4m
let m_r02 = tc0 - tr4
let m_r22 = tc2 - tr6
let m_fsr2 = tfk - tdd
let m_fsf2 = tfkf - tddf
let m_sdiv2 = ts3f - tdiv
let m_sr22 = ts3f - tr2f
let m_snx2 = tr4n - ts3f
* --- P = 3: the DIV edge two counter cycles after P changed
let tw = 4*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat3 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc3 = tpk - ttcl
let m_ls3 = ttcl - ttc
let m_hop3 = tc4 - trtc
let m_r63 = tc6 - tr4m
let m_r03 = tc0 - tr4
let m_r23 = tc2 - tr6
let m_fsr3 = tfk - tdd
let m_fsf3 = tfkf - tddf
let m_sdiv3 = ts3f - tdiv
let m_sr23 = ts3f - tr2f
let m_snx3 = tr4n - ts3f
* --- P = 4: the DIV edge two counter cycles after P changed
let tw = 5*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat4 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc4 = tpk - ttcl
let m_ls4 = ttcl - ttc
let m_hop4 = tc4 - trtc
let m_r64 = tc6 - tr4m
let m_r04 = tc0 - tr4
let m_r24 = tc2 - tr6
let m_fsr4 = tfk - tdd
let m_fsf4 = tfkf - tddf
let m_sdiv4 = ts3f - tdiv
let m_sr24 = ts3f - tr2f
let m_snx4 = tr4n - ts3f
* --- P = 5: the DIV edge two counter cycles after P changed
let tw = 6*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat5 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc5 = tpk - ttcl
let m_ls5 = ttcl - ttc
let m_hop5 = tc4 - trtc
let m_r65 = tc6 - tr4m
let m_r05 = tc0 - tr4
let m_r25 = tc2 - tr6
let m_fsr5 = tfk - tdd
let m_fsf5 = tfkf - tddf
let m_sdiv5 = ts3f - tdiv
let m_sr25 = ts3f - tr2f
let m_snx5 = tr4n - ts3f
* --- P = 6: the DIV edge two counter cycles after P changed
let tw = 7*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat6 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc6 = tpk - ttcl
let m_ls6 = ttcl - ttc
let m_hop6 = tc4 - trtc
let m_r66 = tc6 - tr4m
let m_r06 = tc0 - tr4
let m_r26 = tc2 - tr6
let m_fsr6 = tfk - tdd
let m_fsf6 = tfkf - tddf
let m_sdiv6 = ts3f - tdiv
let m_sr26 = ts3f - tr2f
let m_snx6 = tr4n - ts3f
* --- P = 7: the DIV edge two counter cycles after P changed
let tw = 8*tp_v + 16*tper
meas tran tdiv when v(div_p)=v(div_n) rise=1 td=$&tw
let tw = tdiv - tper - 300e-12
meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
let tw = tr0 - tper
meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
let lat7 = tdiv - tph
let tw = tdiv - 0.9*tper
meas tran tfk when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tw
let tw = tfk - tper
meas tran tdd when v(xm.dd_p)=v(xm.dd_n) rise=1 td=$&tw
meas tran tddf when v(xm.dd_p)=v(xm.dd_n) fall=1 td=$&tdd
meas tran tfkf when v(xm.fk_p)=v(xm.fk_n) rise=1 td=$&tddf
let tw = tr0 - 1.5*tper
meas tran trtc when v(xm.rtc_p)=v(xm.rtc_n) rise=1 td=$&tw
let tw = trtc - 2.5*tper
meas tran ttcl when v(xm.tcl_p)=v(xm.tcl_n) rise=1 td=$&tw
meas tran tpk when v(xm.pk_p)=v(xm.pk_n) rise=1 td=$&ttcl
let tw = ttcl - 400e-12
meas tran ttc when v(tc)=0.5*v(vddd) rise=1 td=$&tw
meas tran tc4 when v(xm.c0_n)=v(xm.c0_p) rise=1 td=$&trtc
meas tran tr4m when v(xm.r4m_p)=v(xm.r4m_n) rise=1 td=$&trtc
meas tran tc6 when v(xm.c2_n)=v(xm.c2_p) rise=1 td=$&tr4m
meas tran tr4 when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&trtc
meas tran tc0 when v(xm.c0_p)=v(xm.c0_n) rise=1 td=$&tr4
meas tran tr6 when v(xm.r6_p)=v(xm.r6_n) rise=1 td=$&tr4m
meas tran tc2 when v(xm.c2_p)=v(xm.c2_n) rise=1 td=$&tr6
meas tran ts3f when v(xm.sk_p)=v(xm.sk_n) fall=1 td=$&tdiv
let tw = tr0 + 0.1*tper
meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) rise=1 td=$&tw
meas tran tr2f when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tr2
meas tran tr4n when v(xm.r4_p)=v(xm.r4_n) rise=1 td=$&ts3f
let m_tc7 = tpk - ttcl
let m_ls7 = ttcl - ttc
let m_hop7 = tc4 - trtc
let m_r67 = tc6 - tr4m
let m_r07 = tc0 - tr4
let m_r27 = tc2 - tr6
let m_fsr7 = tfk - tdd
let m_fsf7 = tfkf - tddf
let m_sdiv7 = ts3f - tdiv
let m_sr27 = ts3f - tr2f
let m_snx7 = tr4n - ts3f
* --- per-P edge delays relative to P = 0 and their errors from P T/8 (ps)
let edge_delay_p0_ps = (lat0 - lat0)*1e12
let edge_err_p0_ps = edge_delay_p0_ps - 0*period_ps/8
let edge_delay_p1_ps = (lat1 - lat0)*1e12
let edge_err_p1_ps = edge_delay_p1_ps - 1*period_ps/8
let edge_delay_p2_ps = (lat2 - lat0)*1e12
let edge_err_p2_ps = edge_delay_p2_ps - 2*period_ps/8
let edge_delay_p3_ps = (lat3 - lat0)*1e12
let edge_err_p3_ps = edge_delay_p3_ps - 3*period_ps/8
let edge_delay_p4_ps = (lat4 - lat0)*1e12
let edge_err_p4_ps = edge_delay_p4_ps - 4*period_ps/8
let edge_delay_p5_ps = (lat5 - lat0)*1e12
let edge_err_p5_ps = edge_delay_p5_ps - 5*period_ps/8
let edge_delay_p6_ps = (lat6 - lat0)*1e12
let edge_err_p6_ps = edge_delay_p6_ps - 6*period_ps/8
let edge_delay_p7_ps = (lat7 - lat0)*1e12
let edge_err_p7_ps = edge_delay_p7_ps - 7*period_ps/8
print edge_delay_p0_ps edge_delay_p1_ps edge_delay_p2_ps edge_delay_p3_ps edge_delay_p4_ps edge_delay_p5_ps edge_delay_p6_ps edge_delay_p7_ps
print edge_err_p0_ps edge_err_p1_ps edge_err_p2_ps edge_err_p3_ps edge_err_p4_ps edge_err_p5_ps edge_err_p6_ps edge_err_p7_ps
let edge_latency_p0_ps = lat0*1e12
print edge_latency_p0_ps
* --- the worst margin of each hop over the eight cycles (ps)
let tc_to_pck_setup_ps = m_tc0
if m_tc1 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc1
end
if m_tc2 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc2
end
if m_tc3 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc3
end
if m_tc4 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc4
end
if m_tc5 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc5
end
if m_tc6 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc6
end
if m_tc7 < tc_to_pck_setup_ps
  let tc_to_pck_setup_ps = m_tc7
end
let tc_to_pck_setup_ps = tc_to_pck_setup_ps*1e12
let tc_shift_delay_ps = m_ls0
if m_ls1 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls1
end
if m_ls2 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls2
end
if m_ls3 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls3
end
if m_ls4 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls4
end
if m_ls5 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls5
end
if m_ls6 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls6
end
if m_ls7 > tc_shift_delay_ps
  let tc_shift_delay_ps = m_ls7
end
let tc_shift_delay_ps = tc_shift_delay_ps*1e12
let pck_phi4_setup_ps = m_hop0
if m_hop1 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop1
end
if m_hop2 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop2
end
if m_hop3 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop3
end
if m_hop4 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop4
end
if m_hop5 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop5
end
if m_hop6 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop6
end
if m_hop7 < pck_phi4_setup_ps
  let pck_phi4_setup_ps = m_hop7
end
let pck_phi4_setup_ps = pck_phi4_setup_ps*1e12
let pck_phi4_hold_ps = (tper - m_hop0)
if (tper - m_hop1) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop1)
end
if (tper - m_hop2) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop2)
end
if (tper - m_hop3) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop3)
end
if (tper - m_hop4) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop4)
end
if (tper - m_hop5) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop5)
end
if (tper - m_hop6) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop6)
end
if (tper - m_hop7) < pck_phi4_hold_ps
  let pck_phi4_hold_ps = (tper - m_hop7)
end
let pck_phi4_hold_ps = pck_phi4_hold_ps*1e12
let r4m_r6_setup_ps = m_r60
if m_r61 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r61
end
if m_r62 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r62
end
if m_r63 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r63
end
if m_r64 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r64
end
if m_r65 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r65
end
if m_r66 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r66
end
if m_r67 < r4m_r6_setup_ps
  let r4m_r6_setup_ps = m_r67
end
let r4m_r6_setup_ps = r4m_r6_setup_ps*1e12
let r4_r0_setup_ps = m_r00
if m_r01 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r01
end
if m_r02 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r02
end
if m_r03 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r03
end
if m_r04 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r04
end
if m_r05 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r05
end
if m_r06 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r06
end
if m_r07 < r4_r0_setup_ps
  let r4_r0_setup_ps = m_r07
end
let r4_r0_setup_ps = r4_r0_setup_ps*1e12
let r6_r2_setup_ps = m_r20
if m_r21 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r21
end
if m_r22 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r22
end
if m_r23 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r23
end
if m_r24 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r24
end
if m_r25 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r25
end
if m_r26 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r26
end
if m_r27 < r6_r2_setup_ps
  let r6_r2_setup_ps = m_r27
end
let r6_r2_setup_ps = r6_r2_setup_ps*1e12
let final_setup_rise_ps = m_fsr0
if m_fsr1 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr1
end
if m_fsr2 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr2
end
if m_fsr3 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr3
end
if m_fsr4 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr4
end
if m_fsr5 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr5
end
if m_fsr6 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr6
end
if m_fsr7 < final_setup_rise_ps
  let final_setup_rise_ps = m_fsr7
end
let final_setup_rise_ps = final_setup_rise_ps*1e12
let final_hold_rise_ps = (tper - m_fsr0)
if (tper - m_fsr1) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr1)
end
if (tper - m_fsr2) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr2)
end
if (tper - m_fsr3) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr3)
end
if (tper - m_fsr4) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr4)
end
if (tper - m_fsr5) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr5)
end
if (tper - m_fsr6) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr6)
end
if (tper - m_fsr7) < final_hold_rise_ps
  let final_hold_rise_ps = (tper - m_fsr7)
end
let final_hold_rise_ps = final_hold_rise_ps*1e12
let final_setup_fall_ps = m_fsf0
if m_fsf1 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf1
end
if m_fsf2 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf2
end
if m_fsf3 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf3
end
if m_fsf4 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf4
end
if m_fsf5 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf5
end
if m_fsf6 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf6
end
if m_fsf7 < final_setup_fall_ps
  let final_setup_fall_ps = m_fsf7
end
let final_setup_fall_ps = final_setup_fall_ps*1e12
let final_hold_fall_ps = (tper - m_fsf0)
if (tper - m_fsf1) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf1)
end
if (tper - m_fsf2) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf2)
end
if (tper - m_fsf3) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf3)
end
if (tper - m_fsf4) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf4)
end
if (tper - m_fsf5) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf5)
end
if (tper - m_fsf6) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf6)
end
if (tper - m_fsf7) < final_hold_fall_ps
  let final_hold_fall_ps = (tper - m_fsf7)
end
let final_hold_fall_ps = final_hold_fall_ps*1e12
let sel_clock_after_div_ps = m_sdiv0
if m_sdiv1 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv1
end
if m_sdiv2 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv2
end
if m_sdiv3 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv3
end
if m_sdiv4 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv4
end
if m_sdiv5 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv5
end
if m_sdiv6 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv6
end
if m_sdiv7 < sel_clock_after_div_ps
  let sel_clock_after_div_ps = m_sdiv7
end
let sel_clock_after_div_ps = sel_clock_after_div_ps*1e12
let sel_clock_after_r2fall_ps = m_sr20
if m_sr21 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr21
end
if m_sr22 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr22
end
if m_sr23 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr23
end
if m_sr24 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr24
end
if m_sr25 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr25
end
if m_sr26 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr26
end
if m_sr27 < sel_clock_after_r2fall_ps
  let sel_clock_after_r2fall_ps = m_sr27
end
let sel_clock_after_r2fall_ps = sel_clock_after_r2fall_ps*1e12
let sel_clock_before_next_r4_ps = m_snx0
if m_snx1 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx1
end
if m_snx2 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx2
end
if m_snx3 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx3
end
if m_snx4 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx4
end
if m_snx5 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx5
end
if m_snx6 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx6
end
if m_snx7 < sel_clock_before_next_r4_ps
  let sel_clock_before_next_r4_ps = m_snx7
end
let sel_clock_before_next_r4_ps = sel_clock_before_next_r4_ps*1e12
print tc_to_pck_setup_ps tc_shift_delay_ps pck_phi4_setup_ps pck_phi4_hold_ps
print r4m_r6_setup_ps r4_r0_setup_ps r6_r2_setup_ps
print final_setup_rise_ps final_hold_rise_ps final_setup_fall_ps final_hold_fall_ps
print sel_clock_after_div_ps sel_clock_after_r2fall_ps sel_clock_before_next_r4_ps
.endc
