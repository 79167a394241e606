* cp_lock
* ------------------------------------------------------------------------------------------
* cp_lock: detector, pump and filter ripple near lock
* ------------------------------------------------------------------------------------------

* ---- copies and their lock errors
* Three copies run side by side, each ref -> pfd -> cp -> lpf. The filter is the pump's load,
* because v2i and vwin put only gates on vctrl.
*   ps   phase-switched, bleed 2 (2.5 %)   div lags ref by dlock_ps
*   fb   fallback, bleed 0                 div lags ref by dlock_fb
*   hd   hold                              ref leads by 1 ns every cycle
* dlock_ps is the error at which the bleed's charge equals the pulses' (cp_pulse at tt:
* Q(0) = 1.4 fC, gain 1.1 near zero).
.param dlock_ps=180p dlock_fb=-10p

* ---- shared supplies, ties and vmid
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo
* vmid stand-in as in cp_dc
vreg vreg 0 2.2
xrmt vreg vmid 0 rppd w=1u l=62u
xrmb vmid 0 0 rppd w=1u l=108.7u
xcm vmid 0 cap_cmim w=58u l=58u

* ref, bench pulses
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0)

* ---- ps
vdivps divsps 0 pwl(0 0 {2.00000e-08+dlock_ps} 0 {2.00500e-08+dlock_ps} {vddd} {2.40000e-08+dlock_ps} {vddd} {2.40500e-08+dlock_ps} 0 {2.80000e-08+dlock_ps} 0 {2.80500e-08+dlock_ps} {vddd} {3.20000e-08+dlock_ps} {vddd} {3.20500e-08+dlock_ps} 0 {3.60000e-08+dlock_ps} 0 {3.60500e-08+dlock_ps} {vddd} {4.00000e-08+dlock_ps} {vddd} {4.00500e-08+dlock_ps} 0 {4.40000e-08+dlock_ps} 0 {4.40500e-08+dlock_ps} {vddd} {4.80000e-08+dlock_ps} {vddd} {4.80500e-08+dlock_ps} 0 {5.20000e-08+dlock_ps} 0 {5.20500e-08+dlock_ps} {vddd} {5.60000e-08+dlock_ps} {vddd} {5.60500e-08+dlock_ps} 0 {6.00000e-08+dlock_ps} 0 {6.00500e-08+dlock_ps} {vddd} {6.40000e-08+dlock_ps} {vddd} {6.40500e-08+dlock_ps} 0 {6.80000e-08+dlock_ps} 0 {6.80500e-08+dlock_ps} {vddd} {7.20000e-08+dlock_ps} {vddd} {7.20500e-08+dlock_ps} 0 {7.60000e-08+dlock_ps} 0 {7.60500e-08+dlock_ps} {vddd} {8.00000e-08+dlock_ps} {vddd} {8.00500e-08+dlock_ps} 0 {8.40000e-08+dlock_ps} 0 {8.40500e-08+dlock_ps} {vddd} {8.80000e-08+dlock_ps} {vddd} {8.80500e-08+dlock_ps} 0 {9.20000e-08+dlock_ps} 0 {9.20500e-08+dlock_ps} {vddd} {9.60000e-08+dlock_ps} {vddd} {9.60500e-08+dlock_ps} 0 {1.00000e-07+dlock_ps} 0 {1.00050e-07+dlock_ps} {vddd} {1.04000e-07+dlock_ps} {vddd} {1.04050e-07+dlock_ps} 0 {1.08000e-07+dlock_ps} 0 {1.08050e-07+dlock_ps} {vddd} {1.12000e-07+dlock_ps} {vddd} {1.12050e-07+dlock_ps} 0 {1.16000e-07+dlock_ps} 0 {1.16050e-07+dlock_ps} {vddd} {1.20000e-07+dlock_ps} {vddd} {1.20050e-07+dlock_ps} 0 {1.24000e-07+dlock_ps} 0 {1.24050e-07+dlock_ps} {vddd} {1.28000e-07+dlock_ps} {vddd} {1.28050e-07+dlock_ps} 0 {1.32000e-07+dlock_ps} 0 {1.32050e-07+dlock_ps} {vddd} {1.36000e-07+dlock_ps} {vddd} {1.36050e-07+dlock_ps} 0 {1.40000e-07+dlock_ps} 0 {1.40050e-07+dlock_ps} {vddd} {1.44000e-07+dlock_ps} {vddd} {1.44050e-07+dlock_ps} 0)
* ib stand-in as in cp_dc
vbgps nbgps 0 1.2
xribps nbgps nrbps 0 rppd w=1u l=233.3u
vamps nrbps 0 0
fibps vdda ibps vamps 1
rrefps refs refrps 200
rdivps divsps divrps 200
xbrps refps refrps vddd 0 sg13g2_buf_1
xbdps divps divrps vddd 0 sg13g2_buf_1
xbwps wselps lo vddd 0 sg13g2_buf_1
xpps vddd 0 refps divps wselps upps upbps dnps dnbps peps pfd
xwpps peps 0 cparasitic c=30f
xc0ps icp0ps hi vddd 0 sg13g2_buf_1
xc1ps icp1ps hi vddd 0 sg13g2_buf_1
xc2ps icp2ps hi vddd 0 sg13g2_buf_1
xc3ps icp3ps lo vddd 0 sg13g2_buf_1
xb1ps bleed1ps hi vddd 0 sg13g2_buf_1
xb0ps bleed0ps lo vddd 0 sg13g2_buf_1
xhps holdps lo vddd 0 sg13g2_buf_1
xcpps vdda vddd 0 upps upbps dnps dnbps icp3ps icp2ps icp1ps icp0ps bleed1ps bleed0ps holdps vmid ibps vcps cp
xlpfps vcps 0 lpf
xwvps vcps 0 cparasitic c=20f

* ---- fb
vdivfb divsfb 0 pwl(0 0 {2.00000e-08+dlock_fb} 0 {2.00500e-08+dlock_fb} {vddd} {2.40000e-08+dlock_fb} {vddd} {2.40500e-08+dlock_fb} 0 {2.80000e-08+dlock_fb} 0 {2.80500e-08+dlock_fb} {vddd} {3.20000e-08+dlock_fb} {vddd} {3.20500e-08+dlock_fb} 0 {3.60000e-08+dlock_fb} 0 {3.60500e-08+dlock_fb} {vddd} {4.00000e-08+dlock_fb} {vddd} {4.00500e-08+dlock_fb} 0 {4.40000e-08+dlock_fb} 0 {4.40500e-08+dlock_fb} {vddd} {4.80000e-08+dlock_fb} {vddd} {4.80500e-08+dlock_fb} 0 {5.20000e-08+dlock_fb} 0 {5.20500e-08+dlock_fb} {vddd} {5.60000e-08+dlock_fb} {vddd} {5.60500e-08+dlock_fb} 0 {6.00000e-08+dlock_fb} 0 {6.00500e-08+dlock_fb} {vddd} {6.40000e-08+dlock_fb} {vddd} {6.40500e-08+dlock_fb} 0 {6.80000e-08+dlock_fb} 0 {6.80500e-08+dlock_fb} {vddd} {7.20000e-08+dlock_fb} {vddd} {7.20500e-08+dlock_fb} 0 {7.60000e-08+dlock_fb} 0 {7.60500e-08+dlock_fb} {vddd} {8.00000e-08+dlock_fb} {vddd} {8.00500e-08+dlock_fb} 0 {8.40000e-08+dlock_fb} 0 {8.40500e-08+dlock_fb} {vddd} {8.80000e-08+dlock_fb} {vddd} {8.80500e-08+dlock_fb} 0 {9.20000e-08+dlock_fb} 0 {9.20500e-08+dlock_fb} {vddd} {9.60000e-08+dlock_fb} {vddd} {9.60500e-08+dlock_fb} 0 {1.00000e-07+dlock_fb} 0 {1.00050e-07+dlock_fb} {vddd} {1.04000e-07+dlock_fb} {vddd} {1.04050e-07+dlock_fb} 0 {1.08000e-07+dlock_fb} 0 {1.08050e-07+dlock_fb} {vddd} {1.12000e-07+dlock_fb} {vddd} {1.12050e-07+dlock_fb} 0 {1.16000e-07+dlock_fb} 0 {1.16050e-07+dlock_fb} {vddd} {1.20000e-07+dlock_fb} {vddd} {1.20050e-07+dlock_fb} 0 {1.24000e-07+dlock_fb} 0 {1.24050e-07+dlock_fb} {vddd} {1.28000e-07+dlock_fb} {vddd} {1.28050e-07+dlock_fb} 0 {1.32000e-07+dlock_fb} 0 {1.32050e-07+dlock_fb} {vddd} {1.36000e-07+dlock_fb} {vddd} {1.36050e-07+dlock_fb} 0 {1.40000e-07+dlock_fb} 0 {1.40050e-07+dlock_fb} {vddd} {1.44000e-07+dlock_fb} {vddd} {1.44050e-07+dlock_fb} 0)
vbgfb nbgfb 0 1.2
xribfb nbgfb nrbfb 0 rppd w=1u l=233.3u
vamfb nrbfb 0 0
fibfb vdda ibfb vamfb 1
rreffb refs refrfb 200
rdivfb divsfb divrfb 200
xbrfb reffb refrfb vddd 0 sg13g2_buf_1
xbdfb divfb divrfb vddd 0 sg13g2_buf_1
xbwfb wselfb lo vddd 0 sg13g2_buf_1
xpfb vddd 0 reffb divfb wselfb upfb upbfb dnfb dnbfb pefb pfd
xwpfb pefb 0 cparasitic c=30f
xc0fb icp0fb hi vddd 0 sg13g2_buf_1
xc1fb icp1fb hi vddd 0 sg13g2_buf_1
xc2fb icp2fb hi vddd 0 sg13g2_buf_1
xc3fb icp3fb lo vddd 0 sg13g2_buf_1
xb1fb bleed1fb lo vddd 0 sg13g2_buf_1
xb0fb bleed0fb lo vddd 0 sg13g2_buf_1
xhfb holdfb lo vddd 0 sg13g2_buf_1
xcpfb vdda vddd 0 upfb upbfb dnfb dnbfb icp3fb icp2fb icp1fb icp0fb bleed1fb bleed0fb holdfb vmid ibfb vcfb cp
xlpffb vcfb 0 lpf
xwvfb vcfb 0 cparasitic c=20f

* ---- hd
* A running pump would move vctrl up 2.6 mV a cycle. With hold the pump is off and the gate
* ties vctrl to vmid, where it must stay.
vdivhd divshd 0 pwl(0.00000e+00 0 2.10000e-08 0 2.10500e-08 {vddd} 2.50000e-08 {vddd} 2.50500e-08 0 2.90000e-08 0 2.90500e-08 {vddd} 3.30000e-08 {vddd} 3.30500e-08 0 3.70000e-08 0 3.70500e-08 {vddd} 4.10000e-08 {vddd} 4.10500e-08 0 4.50000e-08 0 4.50500e-08 {vddd} 4.90000e-08 {vddd} 4.90500e-08 0 5.30000e-08 0 5.30500e-08 {vddd} 5.70000e-08 {vddd} 5.70500e-08 0 6.10000e-08 0 6.10500e-08 {vddd} 6.50000e-08 {vddd} 6.50500e-08 0 6.90000e-08 0 6.90500e-08 {vddd} 7.30000e-08 {vddd} 7.30500e-08 0 7.70000e-08 0 7.70500e-08 {vddd} 8.10000e-08 {vddd} 8.10500e-08 0 8.50000e-08 0 8.50500e-08 {vddd} 8.90000e-08 {vddd} 8.90500e-08 0 9.30000e-08 0 9.30500e-08 {vddd} 9.70000e-08 {vddd} 9.70500e-08 0 1.01000e-07 0 1.01050e-07 {vddd} 1.05000e-07 {vddd} 1.05050e-07 0 1.09000e-07 0 1.09050e-07 {vddd} 1.13000e-07 {vddd} 1.13050e-07 0 1.17000e-07 0 1.17050e-07 {vddd} 1.21000e-07 {vddd} 1.21050e-07 0 1.25000e-07 0 1.25050e-07 {vddd} 1.29000e-07 {vddd} 1.29050e-07 0 1.33000e-07 0 1.33050e-07 {vddd} 1.37000e-07 {vddd} 1.37050e-07 0 1.41000e-07 0 1.41050e-07 {vddd} 1.45000e-07 {vddd} 1.45050e-07 0)
vbghd nbghd 0 1.2
xribhd nbghd nrbhd 0 rppd w=1u l=233.3u
vamhd nrbhd 0 0
fibhd vdda ibhd vamhd 1
rrefhd refs refrhd 200
rdivhd divshd divrhd 200
xbrhd refhd refrhd vddd 0 sg13g2_buf_1
xbdhd divhd divrhd vddd 0 sg13g2_buf_1
xbwhd wselhd lo vddd 0 sg13g2_buf_1
xphd vddd 0 refhd divhd wselhd uphd upbhd dnhd dnbhd pehd pfd
xwphd pehd 0 cparasitic c=30f
xc0hd icp0hd hi vddd 0 sg13g2_buf_1
xc1hd icp1hd hi vddd 0 sg13g2_buf_1
xc2hd icp2hd hi vddd 0 sg13g2_buf_1
xc3hd icp3hd lo vddd 0 sg13g2_buf_1
xb1hd bleed1hd lo vddd 0 sg13g2_buf_1
xb0hd bleed0hd lo vddd 0 sg13g2_buf_1
xhhd holdhd hi vddd 0 sg13g2_buf_1
xcphd vdda vddd 0 uphd upbhd dnhd dnbhd icp3hd icp2hd icp1hd icp0hd bleed1hd bleed0hd holdhd vmid ibhd vchd cp
xlpfhd vchd 0 lpf
xwvhd vchd 0 cparasitic c=20f

* ---- start
* dump state, vctrl 1.4 V
.ic v(xcpps.gon)={vdd} v(xcpps.goff)={vdd-1.1} v(xcpfb.gon)={vdd} v(xcpfb.goff)={vdd-1.1} v(xcphd.gon)={vdd} v(xcphd.goff)={vdd-1.1}
.ic v(vcps)=1.4 v(vcfb)=1.4 v(vchd)=1.4 v(xlpfps.nz)=1.4 v(xlpffb.nz)=1.4 v(xlpfhd.nz)=1.4
.tran 2p 1.4800e-07 0 20p
.control
run

* ---- ps ripple and spur
* Remove the linear drift of the open loop before the Fourier sums over the last period. A
* residual imbalance drifts vctrl linearly.
* spur estimate: narrowband FM, 20 log(Kvco*A1/(2 fref))
* Kvco = 300 MHz/V is a design value. The ring bench measures the ring's own gain.
* ripple, 125 MHz component, drift
meas tran va_ps avg v(vcps) from=1.24000e-07 to=1.32000e-07
meas tran vb_ps avg v(vcps) from=1.32000e-07 to=1.40000e-07
let slope_ps = (vb_ps - va_ps)/8.00000e-09
let vd_ps = v(vcps) - slope_ps*time
let cs_ps = vd_ps*cos(2*pi*125e6*time)
let sn_ps = vd_ps*sin(2*pi*125e6*time)
meas tran ic_ps integ cs_ps from=1.32000e-07 to=1.40000e-07
meas tran is_ps integ sn_ps from=1.32000e-07 to=1.40000e-07
meas tran vmax_ps max vd_ps from=1.32000e-07 to=1.40000e-07
meas tran vmin_ps min vd_ps from=1.32000e-07 to=1.40000e-07
let cp_ps_ripple_pp_mv = (vmax_ps - vmin_ps)*1e3
let cp_ps_ripple_a1_uv = 2/8.00000e-09*sqrt(ic_ps^2 + is_ps^2)*1e6
let cp_ps_drift_uv_per_cycle = slope_ps*8.00000e-09*1e6
let cp_ps_ref_spur_est_dbc = 20*log10(300e6*cp_ps_ripple_a1_uv*1e-6/(2*125e6))
print cp_ps_ripple_pp_mv cp_ps_ripple_a1_uv cp_ps_drift_uv_per_cycle cp_ps_ref_spur_est_dbc

* ---- fb ripple and spur
meas tran va_fb avg v(vcfb) from=1.24000e-07 to=1.32000e-07
meas tran vb_fb avg v(vcfb) from=1.32000e-07 to=1.40000e-07
let slope_fb = (vb_fb - va_fb)/8.00000e-09
let vd_fb = v(vcfb) - slope_fb*time
let cs_fb = vd_fb*cos(2*pi*125e6*time)
let sn_fb = vd_fb*sin(2*pi*125e6*time)
meas tran ic_fb integ cs_fb from=1.32000e-07 to=1.40000e-07
meas tran is_fb integ sn_fb from=1.32000e-07 to=1.40000e-07
meas tran vmax_fb max vd_fb from=1.32000e-07 to=1.40000e-07
meas tran vmin_fb min vd_fb from=1.32000e-07 to=1.40000e-07
let cp_fb_ripple_pp_mv = (vmax_fb - vmin_fb)*1e3
let cp_fb_ripple_a1_uv = 2/8.00000e-09*sqrt(ic_fb^2 + is_fb^2)*1e6
let cp_fb_drift_uv_per_cycle = slope_fb*8.00000e-09*1e6
let cp_fb_ref_spur_est_dbc = 20*log10(300e6*cp_fb_ripple_a1_uv*1e-6/(2*125e6))
print cp_fb_ripple_pp_mv cp_fb_ripple_a1_uv cp_fb_drift_uv_per_cycle cp_fb_ref_spur_est_dbc

* ---- hold
meas tran vhd_end avg v(vchd) from=1.32000e-07 to=1.40000e-07
meas tran vmid_end avg v(vmid) from=1.32000e-07 to=1.40000e-07
let cp_hold_vctrl_err_mv = (vhd_end - vmid_end)*1e3
let cp_hold_vctrl_move_mv = (vhd_end - 1.4)*1e3
print cp_hold_vctrl_err_mv cp_hold_vctrl_move_mv vmid_end
.endc
