* cp_pulse
* ------------------------------------------------------------------------------------------
* cp_pulse: detector and pump charge against phase error
* ------------------------------------------------------------------------------------------

* ---- supplies and stand-ins
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ib and vmid as in cp_dc
* Stand in for the bias and ldo blocks, because they do not start together at the fast corner.
vbgs nbg 0 1.2
xrib nbg nrb 0 rppd w=1u l=233.3u
vam nrb 0 0
fib vdda ib vam 1
vreg vreg 0 2.2
xrmt vreg vmid 0 rppd w=1u l=62u
xrmb vmid 0 0 rppd w=1u l=108.7u
xcm vmid 0 cap_cmim w=58u l=58u

* ---- ref and div
* 50 ps edges, 200 ohm, kit buffers
* div arrives from cml2cmos in the loop, a CMOS edge like a kit cell's.
* Hold each time error for 2 cycles and measure the second, in steady state. The +-2 ns errors
* come last.
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0 1.48000e-07 0 1.48050e-07 {vddd} 1.52000e-07 {vddd} 1.52050e-07 0 1.56000e-07 0 1.56050e-07 {vddd} 1.60000e-07 {vddd} 1.60050e-07 0 1.64000e-07 0 1.64050e-07 {vddd} 1.68000e-07 {vddd} 1.68050e-07 0 1.72000e-07 0 1.72050e-07 {vddd} 1.76000e-07 {vddd} 1.76050e-07 0 1.80000e-07 0 1.80050e-07 {vddd} 1.84000e-07 {vddd} 1.84050e-07 0 1.88000e-07 0 1.88050e-07 {vddd} 1.92000e-07 {vddd} 1.92050e-07 0 1.96000e-07 0 1.96050e-07 {vddd} 2.00000e-07 {vddd} 2.00050e-07 0 2.04000e-07 0 2.04050e-07 {vddd} 2.08000e-07 {vddd} 2.08050e-07 0 2.12000e-07 0 2.12050e-07 {vddd} 2.16000e-07 {vddd} 2.16050e-07 0 2.20000e-07 0 2.20050e-07 {vddd} 2.24000e-07 {vddd} 2.24050e-07 0 2.28000e-07 0 2.28050e-07 {vddd} 2.32000e-07 {vddd} 2.32050e-07 0 2.36000e-07 0 2.36050e-07 {vddd} 2.40000e-07 {vddd} 2.40050e-07 0)
vdiv divs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20100e-08 0 5.20600e-08 {vddd} 5.60100e-08 {vddd} 5.60600e-08 0 6.00100e-08 0 6.00600e-08 {vddd} 6.40100e-08 {vddd} 6.40600e-08 0 6.79900e-08 0 6.80400e-08 {vddd} 7.19900e-08 {vddd} 7.20400e-08 0 7.59900e-08 0 7.60400e-08 {vddd} 7.99900e-08 {vddd} 8.00400e-08 0 8.40300e-08 0 8.40800e-08 {vddd} 8.80300e-08 {vddd} 8.80800e-08 0 9.20300e-08 0 9.20800e-08 {vddd} 9.60300e-08 {vddd} 9.60800e-08 0 9.99700e-08 0 1.00020e-07 {vddd} 1.03970e-07 {vddd} 1.04020e-07 0 1.07970e-07 0 1.08020e-07 {vddd} 1.11970e-07 {vddd} 1.12020e-07 0 1.16100e-07 0 1.16150e-07 {vddd} 1.20100e-07 {vddd} 1.20150e-07 0 1.24100e-07 0 1.24150e-07 {vddd} 1.28100e-07 {vddd} 1.28150e-07 0 1.31900e-07 0 1.31950e-07 {vddd} 1.35900e-07 {vddd} 1.35950e-07 0 1.39900e-07 0 1.39950e-07 {vddd} 1.43900e-07 {vddd} 1.43950e-07 0 1.49000e-07 0 1.49050e-07 {vddd} 1.53000e-07 {vddd} 1.53050e-07 0 1.57000e-07 0 1.57050e-07 {vddd} 1.61000e-07 {vddd} 1.61050e-07 0 1.63000e-07 0 1.63050e-07 {vddd} 1.67000e-07 {vddd} 1.67050e-07 0 1.71000e-07 0 1.71050e-07 {vddd} 1.75000e-07 {vddd} 1.75050e-07 0 1.80000e-07 0 1.80050e-07 {vddd} 1.84000e-07 {vddd} 1.84050e-07 0 1.88000e-07 0 1.88050e-07 {vddd} 1.92000e-07 {vddd} 1.92050e-07 0 1.98000e-07 0 1.98050e-07 {vddd} 2.02000e-07 {vddd} 2.02050e-07 0 2.04000e-07 0 2.04050e-07 {vddd} 2.08000e-07 {vddd} 2.08050e-07 0 2.12000e-07 0 2.12050e-07 {vddd} 2.16000e-07 {vddd} 2.16050e-07 0 2.18000e-07 0 2.18050e-07 {vddd} 2.22000e-07 {vddd} 2.22050e-07 0 2.28000e-07 0 2.28050e-07 {vddd} 2.32000e-07 {vddd} 2.32050e-07 0 2.36000e-07 0 2.36050e-07 {vddd} 2.40000e-07 {vddd} 2.40050e-07 0)
rref refs refr 200
rdiv divs divr 200
xbr ref refr vddd 0 sg13g2_buf_1
xbd div divr vddd 0 sg13g2_buf_1

* ---- detector and pump
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo
xbw wsel lo vddd 0 sg13g2_buf_1
xpfd vddd 0 ref div wsel up upb dn dnb pe_ok pfd
* pe_ok into 30 fF of logic input wire
xcpo pe_ok 0 cparasitic c=30f

* code 7 (160 uA), bleed 0
xc3 icp3 lo vddd 0 sg13g2_buf_1
xc2 icp2 hi vddd 0 sg13g2_buf_1
xc1 icp1 hi vddd 0 sg13g2_buf_1
xc0 icp0 hi vddd 0 sg13g2_buf_1
xb1 bleed1 lo vddd 0 sg13g2_buf_1
xb0 bleed0 lo vddd 0 sg13g2_buf_1
xh hold lo vddd 0 sg13g2_buf_1

xcp vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl cp

* vctrl at 1.4 V, read in vvc
* Put 10 ohm in series with vvc, because an ideal source alone on vctrl stalled the
* slow-corner step.
vvc vcs 0 1.4
rvc vctrl vcs 10
* pump latch in its dump state
.ic v(xcp.gon)={vdd} v(xcp.goff)={vdd-1.1}
.tran 2p 2.4400e-07 0 20p
.control
run

* ---- charge per reference cycle
* errors 0, 10, 30, 100 ps, 1 ns
meas tran q_p0 integ i(vvc) from=4.10000e-08 to=4.90000e-08
meas tran q_p10 integ i(vvc) from=5.70000e-08 to=6.50000e-08
meas tran q_m10 integ i(vvc) from=7.30000e-08 to=8.10000e-08
meas tran q_p30 integ i(vvc) from=8.90000e-08 to=9.70000e-08
meas tran q_m30 integ i(vvc) from=1.05000e-07 to=1.13000e-07
meas tran q_p100 integ i(vvc) from=1.21000e-07 to=1.29000e-07
meas tran q_m100 integ i(vvc) from=1.37000e-07 to=1.45000e-07
meas tran q_p1000 integ i(vvc) from=1.53000e-07 to=1.61000e-07
meas tran q_m1000 integ i(vvc) from=1.69000e-07 to=1.77000e-07

* ---- settling after UP and DN edges
* 90 % and 99 % on, 1 % off
meas tran t_up_r when v(up)=0.6 rise=1 from=1.95000e-07
meas tran t_up_f when v(up)=0.6 fall=1 from=1.95000e-07
meas tran t_dn_r when v(dn)=0.6 rise=1 from=2.17000e-07
meas tran t_dn_f when v(dn)=0.6 fall=1 from=2.17000e-07
meas tran ipl_up avg i(vvc) from=1.97500e-07 to=1.98000e-07
meas tran ipl_dn avg i(vvc) from=2.19500e-07 to=2.20000e-07
let th90u = 0.9*ipl_up
let th99u = 0.99*ipl_up
let th90d = 0.9*ipl_dn
let th99d = 0.99*ipl_dn
let th01u = 0.01*ipl_up
let th01d = 0.01*ipl_dn
meas tran t90u when i(vvc)=$&th90u rise=1 from=$&t_up_r
meas tran t99u when i(vvc)=$&th99u rise=1 from=$&t_up_r
meas tran t01u when i(vvc)=$&th01u fall=last from=$&t_up_f to=2.02000e-07
meas tran t90d when i(vvc)=$&th90d fall=1 from=$&t_dn_r
meas tran t99d when i(vvc)=$&th99d fall=1 from=$&t_dn_r
meas tran t01d when i(vvc)=$&th01d rise=last from=$&t_dn_f to=2.24000e-07
let cp_up_on90_ps = (t90u - t_up_r)*1e12
let cp_up_on99_ps = (t99u - t_up_r)*1e12
let cp_up_off1_ps = (t01u - t_up_f)*1e12
let cp_dn_on90_ps = (t90d - t_dn_r)*1e12
let cp_dn_on99_ps = (t99d - t_dn_r)*1e12
let cp_dn_off1_ps = (t01d - t_dn_f)*1e12

* ---- dead zone, offset and gain
* offset and gain near zero
let icp = (ipl_up - ipl_dn)/2
let cp_q0_fc = q_p0*1e15
let cp_offset_ps = q_p0/icp*1e12
let cp_gain_far = (q_p1000 - q_m1000)/2e-9/icp
let cp_gain_100 = (q_p100 - q_m100)/0.2e-9/icp
let cp_gain_30 = (q_p30 - q_m30)/0.06e-9/icp
let cp_gain_10 = (q_p10 - q_m10)/0.02e-9/icp
let cp_gain_up_10 = (q_p10 - q_p0)/0.01e-9/icp
let cp_gain_dn_10 = (q_p0 - q_m10)/0.01e-9/icp
let cp_q_p0_fc = q_p0*1e15
let cp_q_p10_fc = q_p10*1e15
let cp_q_m10_fc = q_m10*1e15
let cp_q_p30_fc = q_p30*1e15
let cp_q_m30_fc = q_m30*1e15
let cp_q_p100_fc = q_p100*1e15
let cp_q_m100_fc = q_m100*1e15
let cp_q_p1000_fc = q_p1000*1e15
let cp_q_m1000_fc = q_m1000*1e15
print cp_up_on90_ps cp_up_on99_ps cp_up_off1_ps cp_dn_on90_ps cp_dn_on99_ps cp_dn_off1_ps
print cp_q0_fc cp_offset_ps cp_gain_far cp_gain_100 cp_gain_30 cp_gain_10 cp_gain_up_10 cp_gain_dn_10
print cp_q_p0_fc cp_q_p10_fc cp_q_m10_fc cp_q_p30_fc cp_q_m30_fc cp_q_p100_fc cp_q_m100_fc cp_q_p1000_fc cp_q_m1000_fc
.endc
