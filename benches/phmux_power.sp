* phmux_power bench
* ------------------------------------------------------------------------------------------
* phmux_power: current of each part of phmux from VDDA
* ------------------------------------------------------------------------------------------

* Hold the phases at their CML levels (phi 0..3 high) and tc and ps low. Ramp the supplies from
* zero and read at 40 ns, because the kit's self-heating VBIC returns NaN in a Newton operating
* point of a deck this large.
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
iib vdda ib 20u
vhi hi 0 pwl(0 0 2n 2.2)
vlo lo 0 pwl(0 0 2n 1.85)
r0p ph0_p hi 200
r0n ph0_n lo 200
r1p ph1_p hi 200
r1n ph1_n lo 200
r2p ph2_p hi 200
r2n ph2_n lo 200
r3p ph3_p hi 200
r3n ph3_n lo 200
vpk pkh 0 pwl(0 0 2n {vdd})
vpl pkl 0 pwl(0 0 2n {vdd-0.35})
rpk pck_p pkh 200
rpl pck_n pkl 200
vz z 0 0
xbt tc z vddd 0 sg13g2_buf_1
xb0 ps0 z vddd 0 sg13g2_buf_1
xb1 ps1 z vddd 0 sg13g2_buf_1
xb2 ps2 z vddd 0 sg13g2_buf_1
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xc1 ck0_p 0 cparasitic c=10f
xc2 ck0_n 0 cparasitic c=10f
xc3 ck2_p 0 cparasitic c=10f
xc4 ck2_n 0 cparasitic c=10f
xc5 div_p 0 cparasitic c=5f
xc6 div_n 0 cparasitic c=5f
.option method=trap
.tran 10p 40n 0 10p uic
.save @q.xm.xbm0.xqt.qnpn13g2[ic]
+ @q.xm.xbm1.xqt.qnpn13g2[ic]
+ @q.xm.xbm2.xqt.qnpn13g2[ic]
+ @q.xm.xbm3.xqt.qnpn13g2[ic]
+ @q.xm.xbm4.xqt.qnpn13g2[ic]
+ @q.xm.xbm5.xqt.qnpn13g2[ic]
+ @q.xm.xbm6.xqt.qnpn13g2[ic]
+ @q.xm.xbm7.xqt.qnpn13g2[ic]
+ @q.xm.xba0.xqt.qnpn13g2[ic]
+ @q.xm.xba1.xqt.qnpn13g2[ic]
+ @q.xm.xba2.xqt.qnpn13g2[ic]
+ @q.xm.xba3.xqt.qnpn13g2[ic]
+ @q.xm.xbias.xqh1.qnpn13g2[ic]
+ @q.xm.xbias.xqh2.qnpn13g2[ic]
+ @q.xm.xbias.xqc.qnpn13g2[ic]
+ @q.xm.xefc0.xq1.qnpn13g2[ic]
+ @q.xm.xefc0.xq2.qnpn13g2[ic]
+ @q.xm.xefc1.xq1.qnpn13g2[ic]
+ @q.xm.xefc1.xq2.qnpn13g2[ic]
+ @q.xm.xefc2.xq1.qnpn13g2[ic]
+ @q.xm.xefc2.xq2.qnpn13g2[ic]
+ @q.xm.xefc3.xq1.qnpn13g2[ic]
+ @q.xm.xefc3.xq2.qnpn13g2[ic]
+ @q.xm.xefp.xq1.qnpn13g2[ic]
+ @q.xm.xefp.xq2.qnpn13g2[ic]
+ @q.xm.xeff.xq1.qnpn13g2[ic]
+ @q.xm.xeff.xq2.qnpn13g2[ic]
+ @q.xm.xefs.xq1.qnpn13g2[ic]
+ @q.xm.xefs.xq2.qnpn13g2[ic]
+ @q.xm.xd0b.xq1.qnpn13g2[ic]
+ @q.xm.xd0b.xq2.qnpn13g2[ic]
+ @q.xm.xd2b.xq1.qnpn13g2[ic]
+ @q.xm.xd2b.xq2.qnpn13g2[ic]
+ @q.xm.xd1x.xq1.qnpn13g2[ic]
+ @q.xm.xd1x.xq2.qnpn13g2[ic]
+ @q.xm.xd1b.xq1.qnpn13g2[ic]
+ @q.xm.xd1b.xq2.qnpn13g2[ic]
+ @q.xm.xd3x.xq1.qnpn13g2[ic]
+ @q.xm.xd3x.xq2.qnpn13g2[ic]
+ @q.xm.xd3b.xq1.qnpn13g2[ic]
+ @q.xm.xd3b.xq2.qnpn13g2[ic]
+ @q.xm.xk10.xqt.qnpn13g2[ic]
+ @q.xm.xk11.xqt.qnpn13g2[ic]
+ @q.xm.xk12.xqt.qnpn13g2[ic]
+ @q.xm.xk13.xqt.qnpn13g2[ic]
+ @q.xm.xk14.xqt.qnpn13g2[ic]
+ @q.xm.xk15.xqt.qnpn13g2[ic]
+ @q.xm.xk30.xqt.qnpn13g2[ic]
+ @q.xm.xk31.xqt.qnpn13g2[ic]
+ @q.xm.xk32.xqt.qnpn13g2[ic]
+ @q.xm.xk33.xqt.qnpn13g2[ic]
+ @q.xm.xk34.xqt.qnpn13g2[ic]
+ @q.xm.xk35.xqt.qnpn13g2[ic]
+ @q.xm.xrtc.xm.xqt.qnpn13g2[ic]
+ @q.xm.xrtc.xs.xqt.qnpn13g2[ic]
+ @q.xm.xr4m.xqt.qnpn13g2[ic]
+ @q.xm.xr4s.xqt.qnpn13g2[ic]
+ @q.xm.xr6.xm.xqt.qnpn13g2[ic]
+ @q.xm.xr6.xs.xqt.qnpn13g2[ic]
+ @q.xm.xr0.xm.xqt.qnpn13g2[ic]
+ @q.xm.xr0.xs.xqt.qnpn13g2[ic]
+ @q.xm.xr2m.xqt.qnpn13g2[ic]
+ @q.xm.xr2s.xqt.qnpn13g2[ic]
+ @q.xm.xr4pm.xqt.qnpn13g2[ic]
+ @q.xm.xr4ps.xqt.qnpn13g2[ic]
+ @q.xm.xr6p.xm.xqt.qnpn13g2[ic]
+ @q.xm.xr6p.xs.xqt.qnpn13g2[ic]
+ @q.xm.xsr0.xm.xqt.qnpn13g2[ic]
+ @q.xm.xsr0.xs.xqt.qnpn13g2[ic]
+ @q.xm.xsr1.xm.xqt.qnpn13g2[ic]
+ @q.xm.xsr1.xs.xqt.qnpn13g2[ic]
+ @q.xm.xsr2.xm.xqt.qnpn13g2[ic]
+ @q.xm.xsr2.xs.xqt.qnpn13g2[ic]
+ @q.xm.xefq0.xq1.qnpn13g2[ic]
+ @q.xm.xefq0.xq2.qnpn13g2[ic]
+ @q.xm.xefq1.xq1.qnpn13g2[ic]
+ @q.xm.xefq1.xq2.qnpn13g2[ic]
+ @q.xm.xefq2.xq1.qnpn13g2[ic]
+ @q.xm.xefq2.xq2.qnpn13g2[ic]
+ @q.xm.xma.xqt.qnpn13g2[ic]
+ @q.xm.xmb.xqt.qnpn13g2[ic]
+ @q.xm.xmc.xqt.qnpn13g2[ic]
+ @q.xm.xmd.xqt.qnpn13g2[ic]
+ @q.xm.xme.xqt.qnpn13g2[ic]
+ @q.xm.xmf.xqt.qnpn13g2[ic]
+ @q.xm.xmg.xqt.qnpn13g2[ic]
+ @q.xm.xda.xqt.qnpn13g2[ic]
+ @q.xm.xdb.xqt.qnpn13g2[ic]
+ @q.xm.xdc.xqt.qnpn13g2[ic]
+ @q.xm.xfin.xm.xqt.qnpn13g2[ic]
+ @q.xm.xfin.xs.xqt.qnpn13g2[ic]
+ @n.xm.xlstc.xm1.nsg13_hv_nmos[ids]
+ @n.xm.xlstc.xm2.nsg13_hv_nmos[ids]
+ @n.xm.xls0.xm1.nsg13_hv_nmos[ids]
+ @n.xm.xls0.xm2.nsg13_hv_nmos[ids]
+ @n.xm.xls1.xm1.nsg13_hv_nmos[ids]
+ @n.xm.xls1.xm2.nsg13_hv_nmos[ids]
+ @n.xm.xls2.xm1.nsg13_hv_nmos[ids]
+ @n.xm.xls2.xm2.nsg13_hv_nmos[ids]
+ i(vdda)
+ v(vdda)
.control
run
let n = length(time) - 1
let i_buffers = @q.xm.xbm0.xqt.qnpn13g2[ic] + @q.xm.xbm1.xqt.qnpn13g2[ic] + @q.xm.xbm2.xqt.qnpn13g2[ic] + @q.xm.xbm3.xqt.qnpn13g2[ic] + @q.xm.xbm4.xqt.qnpn13g2[ic] + @q.xm.xbm5.xqt.qnpn13g2[ic] + @q.xm.xbm6.xqt.qnpn13g2[ic] + @q.xm.xbm7.xqt.qnpn13g2[ic] + @q.xm.xba0.xqt.qnpn13g2[ic] + @q.xm.xba1.xqt.qnpn13g2[ic] + @q.xm.xba2.xqt.qnpn13g2[ic] + @q.xm.xba3.xqt.qnpn13g2[ic]
let i_bias = @q.xm.xbias.xqh1.qnpn13g2[ic] + @q.xm.xbias.xqh2.qnpn13g2[ic] + @q.xm.xbias.xqc.qnpn13g2[ic]
let i_clock_followers = @q.xm.xefc0.xq1.qnpn13g2[ic] + @q.xm.xefc0.xq2.qnpn13g2[ic] + @q.xm.xefc1.xq1.qnpn13g2[ic] + @q.xm.xefc1.xq2.qnpn13g2[ic] + @q.xm.xefc2.xq1.qnpn13g2[ic] + @q.xm.xefc2.xq2.qnpn13g2[ic] + @q.xm.xefc3.xq1.qnpn13g2[ic] + @q.xm.xefc3.xq2.qnpn13g2[ic] + @q.xm.xefp.xq1.qnpn13g2[ic] + @q.xm.xefp.xq2.qnpn13g2[ic] + @q.xm.xeff.xq1.qnpn13g2[ic] + @q.xm.xeff.xq2.qnpn13g2[ic] + @q.xm.xefs.xq1.qnpn13g2[ic] + @q.xm.xefs.xq2.qnpn13g2[ic]
let i_dummies = @q.xm.xd0b.xq1.qnpn13g2[ic] + @q.xm.xd0b.xq2.qnpn13g2[ic] + @q.xm.xd2b.xq1.qnpn13g2[ic] + @q.xm.xd2b.xq2.qnpn13g2[ic] + @q.xm.xd1x.xq1.qnpn13g2[ic] + @q.xm.xd1x.xq2.qnpn13g2[ic] + @q.xm.xd1b.xq1.qnpn13g2[ic] + @q.xm.xd1b.xq2.qnpn13g2[ic] + @q.xm.xd3x.xq1.qnpn13g2[ic] + @q.xm.xd3x.xq2.qnpn13g2[ic] + @q.xm.xd3b.xq1.qnpn13g2[ic] + @q.xm.xd3b.xq2.qnpn13g2[ic]
let i_clock_loads = @q.xm.xk10.xqt.qnpn13g2[ic] + @q.xm.xk11.xqt.qnpn13g2[ic] + @q.xm.xk12.xqt.qnpn13g2[ic] + @q.xm.xk13.xqt.qnpn13g2[ic] + @q.xm.xk14.xqt.qnpn13g2[ic] + @q.xm.xk15.xqt.qnpn13g2[ic] + @q.xm.xk30.xqt.qnpn13g2[ic] + @q.xm.xk31.xqt.qnpn13g2[ic] + @q.xm.xk32.xqt.qnpn13g2[ic] + @q.xm.xk33.xqt.qnpn13g2[ic] + @q.xm.xk34.xqt.qnpn13g2[ic] + @q.xm.xk35.xqt.qnpn13g2[ic]
let i_retimer_ladder = @q.xm.xrtc.xm.xqt.qnpn13g2[ic] + @q.xm.xrtc.xs.xqt.qnpn13g2[ic] + @q.xm.xr4m.xqt.qnpn13g2[ic] + @q.xm.xr4s.xqt.qnpn13g2[ic] + @q.xm.xr6.xm.xqt.qnpn13g2[ic] + @q.xm.xr6.xs.xqt.qnpn13g2[ic] + @q.xm.xr0.xm.xqt.qnpn13g2[ic] + @q.xm.xr0.xs.xqt.qnpn13g2[ic] + @q.xm.xr2m.xqt.qnpn13g2[ic] + @q.xm.xr2s.xqt.qnpn13g2[ic] + @q.xm.xr4pm.xqt.qnpn13g2[ic] + @q.xm.xr4ps.xqt.qnpn13g2[ic] + @q.xm.xr6p.xm.xqt.qnpn13g2[ic] + @q.xm.xr6p.xs.xqt.qnpn13g2[ic]
let i_select_register = @q.xm.xsr0.xm.xqt.qnpn13g2[ic] + @q.xm.xsr0.xs.xqt.qnpn13g2[ic] + @q.xm.xsr1.xm.xqt.qnpn13g2[ic] + @q.xm.xsr1.xs.xqt.qnpn13g2[ic] + @q.xm.xsr2.xm.xqt.qnpn13g2[ic] + @q.xm.xsr2.xs.xqt.qnpn13g2[ic] + @q.xm.xefq0.xq1.qnpn13g2[ic] + @q.xm.xefq0.xq2.qnpn13g2[ic] + @q.xm.xefq1.xq1.qnpn13g2[ic] + @q.xm.xefq1.xq2.qnpn13g2[ic] + @q.xm.xefq2.xq1.qnpn13g2[ic] + @q.xm.xefq2.xq2.qnpn13g2[ic]
let i_mux = @q.xm.xma.xqt.qnpn13g2[ic] + @q.xm.xmb.xqt.qnpn13g2[ic] + @q.xm.xmc.xqt.qnpn13g2[ic] + @q.xm.xmd.xqt.qnpn13g2[ic] + @q.xm.xme.xqt.qnpn13g2[ic] + @q.xm.xmf.xqt.qnpn13g2[ic] + @q.xm.xmg.xqt.qnpn13g2[ic]
let i_rung_select_final = @q.xm.xda.xqt.qnpn13g2[ic] + @q.xm.xdb.xqt.qnpn13g2[ic] + @q.xm.xdc.xqt.qnpn13g2[ic] + @q.xm.xfin.xm.xqt.qnpn13g2[ic] + @q.xm.xfin.xs.xqt.qnpn13g2[ic]
let i_level_shifters = @n.xm.xlstc.xm1.nsg13_hv_nmos[ids] + @n.xm.xlstc.xm2.nsg13_hv_nmos[ids] + @n.xm.xls0.xm1.nsg13_hv_nmos[ids] + @n.xm.xls0.xm2.nsg13_hv_nmos[ids] + @n.xm.xls1.xm1.nsg13_hv_nmos[ids] + @n.xm.xls1.xm2.nsg13_hv_nmos[ids] + @n.xm.xls2.xm1.nsg13_hv_nmos[ids] + @n.xm.xls2.xm2.nsg13_hv_nmos[ids]
let cur_buffers_ma = i_buffers[n]*1e3
let cur_bias_ma = i_bias[n]*1e3
let cur_clock_followers_ma = i_clock_followers[n]*1e3
let cur_dummies_ma = i_dummies[n]*1e3
let cur_clock_loads_ma = i_clock_loads[n]*1e3
let cur_retimer_ladder_ma = i_retimer_ladder[n]*1e3
let cur_select_register_ma = i_select_register[n]*1e3
let cur_mux_ma = i_mux[n]*1e3
let cur_rung_select_final_ma = i_rung_select_final[n]*1e3
let cur_level_shifters_ma = i_level_shifters[n]*1e3
let cur_phmux_ma = cur_buffers_ma + cur_bias_ma + cur_clock_followers_ma + cur_dummies_ma + cur_clock_loads_ma + cur_retimer_ladder_ma + cur_select_register_ma + cur_mux_ma + cur_rung_select_final_ma + cur_level_shifters_ma
let iv = -i(vdda)
let vv = v(vdda)
let cur_vdda_total_ma = iv[n]*1e3
let phmux_power_mw = cur_vdda_total_ma*vv[n]
print cur_buffers_ma cur_bias_ma cur_clock_followers_ma cur_dummies_ma cur_clock_loads_ma
print cur_retimer_ladder_ma cur_select_register_ma cur_level_shifters_ma cur_mux_ma cur_rung_select_final_ma
print cur_phmux_ma cur_vdda_total_ma phmux_power_mw
.endc
