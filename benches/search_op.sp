* search_op bench
* ------------------------------------------------------------------------------------------
* search_op: DC part at the fastest search setting
* ------------------------------------------------------------------------------------------

* Solve the bias, the regulator, the band DAC and the V-to-I at the highest coarse and fine
* codes with vctrl at vmid, on their transistors, for the divider run's initial conditions.
* Hold the ring and the divider path by the loop's stand-ins (benches/behav/*_hold.sp, added by
* benches/measure): an oscillator and the dividers' latches have no operating point that the
* transient search settles to. ring_hold sinks 13 times itune from VREG, as the running ring.

* ---- supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* ---- enable and codes through kit buffers
* band: every bit high
xben en vddd vddd 0 sg13g2_buf_1
xbf8 b8 vddd vddd 0 sg13g2_buf_1
xbf7 b7 vddd vddd 0 sg13g2_buf_1
xbf6 b6 vddd vddd 0 sg13g2_buf_1
xbf5 b5 vddd vddd 0 sg13g2_buf_1
xbf4 b4 vddd vddd 0 sg13g2_buf_1
xbf3 b3 vddd vddd 0 sg13g2_buf_1
xbf2 b2 vddd vddd 0 sg13g2_buf_1
xbf1 b1 vddd vddd 0 sg13g2_buf_1
xbf0 b0 vddd vddd 0 sg13g2_buf_1

* ---- bias and regulator, as top/fracn_top.sp
xbias vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo

* ---- oscillator
* Tie the V-to-I's vctrl to vmid, as the pump's hold does during band search.
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_dac itune banddac
xv2i vreg 0 vmid vmid ib_v2i itune v2i
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring_hold
xcitw itune 0 cparasitic c=10f

* ---- divider path held
Vlo lo 0 0
xmux vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n lo lo lo lo ib_phmux
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux_hold
xpresc vdda vddd 0 ck0_p ck0_n lo ib_presc pck_p pck_n presc_hold
xcnt vdda vddd 0 pck_p pck_n lo lo lo lo lo lo lo lo lo ib_cnt mc tc ps2 ps1 ps0 counters_hold
xdivc vdda vddd 0 div_p div_n ib_div divclk cml2cmos_hold
xob vdda vddd 0 ck2_p ck2_n ib_ob clkout outbuf_hold

* ---- bias sinks
* the pump's and the window's outputs, into diode-connected kit devices as in loop_start
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u

.control
* operating point through the transient fallback, DC supplies
* Run it 400 us, over 13 time constants of the DAC's and the V-to-I's 27-30 us filters: after
* 100 us the DAC's gate still sat 65 mV off its diode (Design failures). benches/measure checks
* both filters within 1 mV.
optran 1 1 1 10n 400u 0
op
print all
.endc
