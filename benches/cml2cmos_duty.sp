* cml2cmos_duty
* ------------------------------------------------------------------------------------------
* cml2cmos_duty: converter duty cycle and delay
* ------------------------------------------------------------------------------------------

* ---- supplies
.param fck=2.3e9 tck={1/fck} tr=50p
.csparam vddv={vdd}
.csparam vdddv={vddd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- stimulus
* bias block's ib output
iib vdda ib 20u

* CML source stand-in
* npn13G2 pair, 100 ohm drive
* rppd tail about 300 uA, rppd loads
vinp inp 0 pulse({vdd-0.9} {vdd-0.3} 0 {tr} {tr} {tck/2-tr} {tck})
vinn inn 0 pulse({vdd-0.3} {vdd-0.9} 0 {tr} {tr} {tck/2-tr} {tck})
rinp inp bp 100
rinn inn bn 100
xsd1 in_n bp esd vss npn13G2 Nx=1
xsd2 in_p bn esd vss npn13G2 Nx=1
xrsd1 vdda in_p vss rppd w=1u l=5u
xrsd2 vdda in_n vss rppd w=1u l=5u
xrsd esd vss vss rppd w=2u l=55u
xwi1 in_p vss cparasitic c=5f
xwi2 in_n vss cparasitic c=5f

* ---- converter and loads
* own VDDA source, read apart from the stand-in
vda vddad 0 {vdd}
xdut vddad vddd vss in_p in_n ib out cml2cmos

* PFD and logic input, DIVCLK wire
xld y out vddd vss sg13g2_buf_1
xwo out vss cparasitic c=30f

.options method=trap
.control
let v50 = 0.5*vdddv

* ---- pck rates
* 50 % input
foreach fm 1000 1600 2300
  let f = $fm*1e6
  let t = 1/f
  let trr = 0.12*t
  let pw = t/2 - trr
  let lo = vddv - 0.9
  let hi = vddv - 0.3
  alter @vinp[pulse] = [ $&lo $&hi 0 $&trr $&trr $&pw $&t ]
  alter @vinn[pulse] = [ $&hi $&lo 0 $&trr $&trr $&pw $&t ]
  let tstep = t/200
  let tstop = 16*t
  tran $&tstep $&tstop
  let vd = v(in_p) - v(in_n)
  meas tran i1 when vd=0 rise=12
  meas tran i2 when vd=0 fall=12
  meas tran i3 when vd=0 rise=13
  meas tran o1 when v(out)=$&v50 rise=12
  meas tran o2 when v(out)=$&v50 fall=12
  meas tran o3 when v(out)=$&v50 rise=13
  let ta = 12*t
  let tb = 16*t
  meas tran ia avg i(vda) from=$&ta to=$&tb
  meas tran id avg i(vddd) from=$&ta to=$&tb
  let duty_in = 100*(i2-i1)/(i3-i1)
  let duty_out = 100*(o2-o1)/(o3-o1)
  let dly_r_ps = (o1-i1)*1e12
  let dly_f_ps = (o2-i2)*1e12
  let ia_ma = -ia*1e3
  let id_ma = -id*1e3
  echo duty_in_f$fm = $&duty_in
  echo duty_out_f$fm = $&duty_out
  echo dly_rise_ps_f$fm = $&dly_r_ps
  echo dly_fall_ps_f$fm = $&dly_f_ps
  echo ivdda_ma_f$fm = $&ia_ma
  echo ivddd_ma_f$fm = $&id_ma
  destroy all
  reset
end

* ---- DIV
* high for one pck period
*   case 1   125 MHz   625 ps high   pck at 3.2 GHz
*   case 2   330 MHz   435 ps high   4.6 GHz ring, band search
foreach case 1 2
  if $case = 1
    let t = 8e-9
    let th = 625e-12
  else
    let t = 3.0e-9
    let th = 435e-12
  end
  let trr = 30e-12
  let pw = th - trr
  let lo = vddv - 0.9
  let hi = vddv - 0.3
  alter @vinp[pulse] = [ $&lo $&hi 0 $&trr $&trr $&pw $&t ]
  alter @vinn[pulse] = [ $&hi $&lo 0 $&trr $&trr $&pw $&t ]
  let tstep = 2e-12
  let tstop = 6*t
  tran $&tstep $&tstop
  let vd = v(in_p) - v(in_n)
  meas tran i1 when vd=0 rise=4
  meas tran i2 when vd=0 fall=4
  meas tran o1 when v(out)=$&v50 rise=4
  meas tran o2 when v(out)=$&v50 fall=4
  let high_in_ps = (i2-i1)*1e12
  let high_out_ps = (o2-o1)*1e12
  let high_err_ps = high_out_ps - high_in_ps
  let high_err_pct = 100*high_err_ps/high_in_ps
  let dly_r_ps = (o1-i1)*1e12
  echo high_in_ps_div$case = $&high_in_ps
  echo high_out_ps_div$case = $&high_out_ps
  echo high_err_pct_div$case = $&high_err_pct
  echo dly_rise_ps_div$case = $&dly_r_ps
  destroy all
  reset
end
.endc
