* outbuf_edges
* ------------------------------------------------------------------------------------------
* outbuf_edges: CLKOUT edges, duty cycle and supply currents
* ------------------------------------------------------------------------------------------

* ---- supplies
.param fck=3.2e9 tck={1/fck} tr={0.12/fck}
.csparam vddv={vdd}
.csparam vdddv={vddd}
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- bias
* The bias block on transistors: its ib_ob output feeds the buffer, the others sink into
* diode-connected kit devices.
xbias   vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib bias
xsink1  ib_ldo   ib_ldo   vss vss sg13_hv_nmos w=4u l=1u
xsink2  ib_dac   ib_dac   vss vss sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   vss vss sg13_hv_nmos w=4u l=1u
xsink4  ib_cp    ib_cp    vss vss sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  vss vss sg13_hv_nmos w=4u l=1u
xsink6  ib_phmux ib_phmux vss vss sg13_hv_nmos w=4u l=1u
xsink7  ib_presc ib_presc vss vss sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   vss vss sg13_hv_nmos w=4u l=1u
xsink9  ib_cnt   ib_cnt   vss vss sg13_hv_nmos w=4u l=1u

* ---- stimulus

* stand-in of phmux's auxiliary buffer of stage 2
* npn13G2 pair, 100 ohm drive
vinp inp 0 pulse({vdd-0.9} {vdd-0.3} 0 {tr} {tr} {tck/2-tr} {tck})
vinn inn 0 pulse({vdd-0.3} {vdd-0.9} 0 {tr} {tr} {tck/2-tr} {tck})
rinp inp bp 100
rinn inn bn 100
xsd1 ck2_n bp esd vss npn13G2 Nx=2
xsd2 ck2_p bn esd vss npn13G2 Nx=2
xrsd1 vdda ck2_p vss rppd w=1u l=3.6u
xrsd2 vdda ck2_n vss rppd w=1u l=3.6u
xrsd esd vss vss rppd w=2u l=41.5u
xwck1 ck2_p vss cparasitic c=10f
xwck2 ck2_n vss cparasitic c=10f

* ---- output buffer and load
* own VDDA source, read apart from the stand-in
vda vddad 0 {vdd}
xdut vddad vddd vss ck2_p ck2_n ib clkout outbuf

* core clock tree input, 100 fF
xld clkout vss cparasitic c=100f

.options method=trap
.control
* ---- edges at 2.0, 2.6 and 3.2 GHz
* 20-80 % edges after 16 cycles
* Keep the worst in variables: destroy all clears the vectors of each frequency.
set edge_worst = 0
set duty_least = 100
set duty_most = 0
foreach fm 2000 2600 3200
  let f = $fm*1e6
  let t = 1/f
  let trr = 0.12*t
  let pw = t/2 - trr
  let lo = vddv - 0.9
  let hi = vddv - 0.3
  alter @vinp[pulse] = [ $&lo $&hi 0 $&trr $&trr $&pw $&t ]
  alter @vinn[pulse] = [ $&hi $&lo 0 $&trr $&trr $&pw $&t ]
  let tstep = t/200
  let tstop = 24*t
  let tmx = 16*t
  tran $&tstep $&tstop
  meas tran vhi max v(clkout) from=$&tmx to=$&tstop
  meas tran vlo min v(clkout) from=$&tmx to=$&tstop
  let v20 = 0.2*vdddv
  let v80 = 0.8*vdddv
  let v50 = 0.5*vdddv
  let t16 = 16*t
  meas tran r1 when v(clkout)=$&v20 rise=1 td=$&t16
  meas tran r2 when v(clkout)=$&v80 rise=1 td=$&r1
  meas tran f1 when v(clkout)=$&v80 fall=1 td=$&r2
  meas tran f2 when v(clkout)=$&v20 fall=1 td=$&f1
  meas tran c1 when v(clkout)=$&v50 rise=1 td=$&t16
  meas tran c2 when v(clkout)=$&v50 fall=1 td=$&c1
  meas tran c3 when v(clkout)=$&v50 rise=1 td=$&c2
  let ta = 16*t
  let tb = 20*t
  meas tran ia avg i(vda) from=$&ta to=$&tb
  meas tran id avg i(vddd) from=$&ta to=$&tb
  let rise_ps = (r2-r1)*1e12
  let fall_ps = (f2-f1)*1e12
  let duty_pct = 100*(c2-c1)/(c3-c1)
  let p_mw = -(ia*vddv + id*vdddv)*1e3
  echo rise_ps_f$fm = $&rise_ps
  echo fall_ps_f$fm = $&fall_ps
  echo duty_pct_f$fm = $&duty_pct
  echo power_mw_f$fm = $&p_mw
  let worst = $edge_worst
  let least = $duty_least
  let most = $duty_most
  if rise_ps > worst
    let worst = rise_ps
  end
  if fall_ps > worst
    let worst = fall_ps
  end
  if duty_pct < least
    let least = duty_pct
  end
  if duty_pct > most
    let most = duty_pct
  end
  set edge_worst = "$&worst"
  set duty_least = "$&least"
  set duty_most = "$&most"
  destroy all
  reset
end

* ---- worst of the three frequencies
echo outbuf_edge_ps = $edge_worst
echo outbuf_duty_min_pct = $duty_least
echo outbuf_duty_max_pct = $duty_most
.endc
