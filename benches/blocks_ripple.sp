* ------------------------------------------------------------------------------------------
* blocks_ripple: vctrl ripple at the reference rate near lock
* ------------------------------------------------------------------------------------------
* Detector, pump and loop filter of benches/cp_lock.sp in both modes, side by side on one
* reference: ps (phase-switched, bleed 2, div lagging by dlock_ps, where the bleed's charge
* equals the pulses') and fb (fallback, bleed 0, div lagging by dlock_fb). The filter is the
* pump's load. The residual imbalance drifts vctrl linearly; the drift is removed before the
* Fourier sums over the last reference period. The lag values hold lock at tt; the pump's ib
* and vmid are the stand-ins of benches/cp_dc.sp (named so there).

.param dlock_ps=180p dlock_fb=-10p
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo
vreg vreg 0 2.2
xrmt vreg vmid 0 rppd w=1u l=62u
xrmb vmid 0 0 rppd w=1u l=108.7u
xcm vmid 0 cap_cmim w=58u l=58u
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0)
* ---- ps
vdivps divsps 0 pwl(0 0 {2.00000e-08+dlock_ps} 0 {2.00500e-08+dlock_ps} {vddd} {2.40000e-08+dlock_ps} {vddd} {2.40500e-08+dlock_ps} 0 {2.80000e-08+dlock_ps} 0 {2.80500e-08+dlock_ps} {vddd} {3.20000e-08+dlock_ps} {vddd} {3.20500e-08+dlock_ps} 0 {3.60000e-08+dlock_ps} 0 {3.60500e-08+dlock_ps} {vddd} {4.00000e-08+dlock_ps} {vddd} {4.00500e-08+dlock_ps} 0 {4.40000e-08+dlock_ps} 0 {4.40500e-08+dlock_ps} {vddd} {4.80000e-08+dlock_ps} {vddd} {4.80500e-08+dlock_ps} 0 {5.20000e-08+dlock_ps} 0 {5.20500e-08+dlock_ps} {vddd} {5.60000e-08+dlock_ps} {vddd} {5.60500e-08+dlock_ps} 0 {6.00000e-08+dlock_ps} 0 {6.00500e-08+dlock_ps} {vddd} {6.40000e-08+dlock_ps} {vddd} {6.40500e-08+dlock_ps} 0 {6.80000e-08+dlock_ps} 0 {6.80500e-08+dlock_ps} {vddd} {7.20000e-08+dlock_ps} {vddd} {7.20500e-08+dlock_ps} 0 {7.60000e-08+dlock_ps} 0 {7.60500e-08+dlock_ps} {vddd} {8.00000e-08+dlock_ps} {vddd} {8.00500e-08+dlock_ps} 0 {8.40000e-08+dlock_ps} 0 {8.40500e-08+dlock_ps} {vddd} {8.80000e-08+dlock_ps} {vddd} {8.80500e-08+dlock_ps} 0 {9.20000e-08+dlock_ps} 0 {9.20500e-08+dlock_ps} {vddd} {9.60000e-08+dlock_ps} {vddd} {9.60500e-08+dlock_ps} 0 {1.00000e-07+dlock_ps} 0 {1.00050e-07+dlock_ps} {vddd} {1.04000e-07+dlock_ps} {vddd} {1.04050e-07+dlock_ps} 0 {1.08000e-07+dlock_ps} 0 {1.08050e-07+dlock_ps} {vddd} {1.12000e-07+dlock_ps} {vddd} {1.12050e-07+dlock_ps} 0 {1.16000e-07+dlock_ps} 0 {1.16050e-07+dlock_ps} {vddd} {1.20000e-07+dlock_ps} {vddd} {1.20050e-07+dlock_ps} 0 {1.24000e-07+dlock_ps} 0 {1.24050e-07+dlock_ps} {vddd} {1.28000e-07+dlock_ps} {vddd} {1.28050e-07+dlock_ps} 0 {1.32000e-07+dlock_ps} 0 {1.32050e-07+dlock_ps} {vddd} {1.36000e-07+dlock_ps} {vddd} {1.36050e-07+dlock_ps} 0 {1.40000e-07+dlock_ps} 0 {1.40050e-07+dlock_ps} {vddd} {1.44000e-07+dlock_ps} {vddd} {1.44050e-07+dlock_ps} 0)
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
.ic v(xcpps.gon)={vdd} v(xcpps.goff)={vdd-1.1} v(xcpfb.gon)={vdd} v(xcpfb.goff)={vdd-1.1}
.ic v(vcps)=1.4 v(vcfb)=1.4 v(xlpfps.nz)=1.4 v(xlpffb.nz)=1.4
.tran 2p 1.4800e-07 0 20p
.control
run
meas tran va_ps avg v(vcps) from=1.24000e-07 to=1.32000e-07
meas tran vb_ps avg v(vcps) from=1.32000e-07 to=1.40000e-07
let slope_ps = (vb_ps - va_ps)/8.00000e-09
let vd_ps = v(vcps) - slope_ps*time
let cs_ps = vd_ps*cos(2*pi*125e6*time)
let sn_ps = vd_ps*sin(2*pi*125e6*time)
meas tran ic_ps integ cs_ps from=1.32000e-07 to=1.40000e-07
meas tran is_ps integ sn_ps from=1.32000e-07 to=1.40000e-07
let ref_ripple_ps = 2/8.00000e-09*sqrt(ic_ps^2 + is_ps^2)
print ref_ripple_ps

meas tran va_fb avg v(vcfb) from=1.24000e-07 to=1.32000e-07
meas tran vb_fb avg v(vcfb) from=1.32000e-07 to=1.40000e-07
let slope_fb = (vb_fb - va_fb)/8.00000e-09
let vd_fb = v(vcfb) - slope_fb*time
let cs_fb = vd_fb*cos(2*pi*125e6*time)
let sn_fb = vd_fb*sin(2*pi*125e6*time)
meas tran ic_fb integ cs_fb from=1.32000e-07 to=1.40000e-07
meas tran is_fb integ sn_fb from=1.32000e-07 to=1.40000e-07
let ref_ripple_fb = 2/8.00000e-09*sqrt(ic_fb^2 + is_fb^2)
print ref_ripple_fb
.endc
