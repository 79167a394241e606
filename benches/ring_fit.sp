* ring_fit
* ------------------------------------------------------------------------------------------
* ring_fit: ring frequency against tune current, loaded as in the loop
* ------------------------------------------------------------------------------------------

* ---- supplies, bias and regulator
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.1
Ven en_s 0 {vddd}
xben en en_s vddd 0 sg13g2_buf_1

xbias vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo

* ---- ring
* band DAC and V-to-I stand-in
* 1 Mohm as the source's own resistance
* One tune current a run, and its stop time: set by the measuring script
.param itfit=400u tfit=17n
Iit vreg itune {itfit}
Rit vreg itune 1meg
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcitw itune 0 cparasitic c=10f

* ---- loads as in the top level
* multiplexer with select and TC low
Vlo lo 0 0
xmux vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n lo lo lo lo ib_phmux
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
* prescaler, converter and output buffer
xpresc vdda vddd 0 ck0_p ck0_n lo ib_presc pck_p pck_n presc
xdivc vdda vddd 0 div_p div_n ib_div divclk cml2cmos
xob vdda vddd 0 ck2_p ck2_n ib_ob clkout outbuf
Cload clkout 0 100f

* unused bias outputs, diode-connected
xsink1 ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u
xsink2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u
xsink5 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=2u l=2u

* ---- start
* operating point and ring kick
* Hold them as .ic through the operating point, without uic. Under uic the nodes left at zero
* stalled the bias's npn at the first time point.
.include ics.inc
.option method=trap
.tran 6.25p {tfit} 0 6.25p
.control
* held start
* the transient fallback off: a failed held point stops the run
optran 1 1 1 0 0 0
run

* ---- frequency and tune voltage
* 12 periods after 6 ns of start
meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=6n
meas tran tb when v(ph0_p)=v(ph0_n) rise=13 td=6n
meas tran vitm avg v(itune) from=$&ta to=$&tb
let fk = 12/(tb - ta)
echo "f = $&fk"
echo "vit = $&vitm"
.endc
