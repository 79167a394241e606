* ring_fit: the ring's frequency and the voltage of its itune node at four tune currents, loaded
* as in the loop (the phase multiplexer's buffers, through them the prescaler and the output
* buffer), on the regulator and bias of the IP, started from the loop's operating point. The loop's settling run (benches/measure loop,
* run A) fits its behavioural oscillator to these four points at the corner.
*
* itune comes from a bench current source from VREG (the band DAC and the V-to-I in the loop):
* a stimulus of the bench, with 1 Mohm beside it for the source's own resistance.

.param iit=400u
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.1
Ven en_s 0 {vddd}
xben en en_s vddd 0 sg13g2_buf_1

xbias vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo
Iit vreg itune {iit}
Rit vreg itune 1meg
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcitw itune 0 cparasitic c=10f

* the ring's loads, as in top/fracn_top.sp: the multiplexer with its select and TC held low, the
* prescaler and the output buffer on its auxiliary phases, the converter on DIV
Vlo lo 0 0
xmux vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n lo lo lo lo ib_phmux
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n lo ib_presc pck_p pck_n presc
xdivc vdda vddd 0 div_p div_n ib_div divclk cml2cmos
xob vdda vddd 0 ck2_p ck2_n ib_ob clkout outbuf
Cload clkout 0 100f
* the bias outputs that feed no block here sink into diode-connected kit devices
xsink1 ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=2u
xsink2 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=2u l=2u
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u
xsink5 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=2u l=2u

* the start: the loop's operating point (bias, regulator, ring) and a kick that starts the ring,
* as initial conditions written by the measuring script (ngspice finds no operating point with
* the multiplexer's latches in the deck)
.include ics.inc
.option method=trap
.tran 6.25p 18n 0 6.25p uic
.control
let k = 0
foreach cur 320e-6 380e-6 440e-6 500e-6
  alterparam iit = $cur
  reset
  run
  meas tran ta when v(ph0_p)=v(ph0_n) rise=20
  meas tran tb when v(ph0_p)=v(ph0_n) rise=40
  meas tran vitm avg v(itune) from=8n to=18n
  let fk = 20/(tb - ta)
  echo "f$&k = $&fk"
  echo "vit$&k = $&vitm"
  echo "it$&k = $cur"
  let k = k + 1
end
.endc
