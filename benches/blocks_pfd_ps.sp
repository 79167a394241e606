* ------------------------------------------------------------------------------------------
* blocks_pfd_ps: detector reset pulse and phase-switched lock window
* ------------------------------------------------------------------------------------------
* Detectors a and b of benches/pfd_window.sp (wsel 0, ref leading and div leading), copied with
* their sources and loads and read out in SI units. The reset key is the least UP or DN pulse
* at zero error, and the window is the narrower of its two signs. The sweep steps the error by
* 30 ps a cycle from 450 ps; 290 ns hold all of its 30 steps.

vddd vddd 0 {vddd}
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0 1.48000e-07 0 1.48050e-07 {vddd} 1.52000e-07 {vddd} 1.52050e-07 0 1.56000e-07 0 1.56050e-07 {vddd} 1.60000e-07 {vddd} 1.60050e-07 0 1.64000e-07 0 1.64050e-07 {vddd} 1.68000e-07 {vddd} 1.68050e-07 0 1.72000e-07 0 1.72050e-07 {vddd} 1.76000e-07 {vddd} 1.76050e-07 0 1.80000e-07 0 1.80050e-07 {vddd} 1.84000e-07 {vddd} 1.84050e-07 0 1.88000e-07 0 1.88050e-07 {vddd} 1.92000e-07 {vddd} 1.92050e-07 0 1.96000e-07 0 1.96050e-07 {vddd} 2.00000e-07 {vddd} 2.00050e-07 0 2.04000e-07 0 2.04050e-07 {vddd} 2.08000e-07 {vddd} 2.08050e-07 0 2.12000e-07 0 2.12050e-07 {vddd} 2.16000e-07 {vddd} 2.16050e-07 0 2.20000e-07 0 2.20050e-07 {vddd} 2.24000e-07 {vddd} 2.24050e-07 0 2.28000e-07 0 2.28050e-07 {vddd} 2.32000e-07 {vddd} 2.32050e-07 0 2.36000e-07 0 2.36050e-07 {vddd} 2.40000e-07 {vddd} 2.40050e-07 0 2.44000e-07 0 2.44050e-07 {vddd} 2.48000e-07 {vddd} 2.48050e-07 0 2.52000e-07 0 2.52050e-07 {vddd} 2.56000e-07 {vddd} 2.56050e-07 0 2.60000e-07 0 2.60050e-07 {vddd} 2.64000e-07 {vddd} 2.64050e-07 0 2.68000e-07 0 2.68050e-07 {vddd} 2.72000e-07 {vddd} 2.72050e-07 0 2.76000e-07 0 2.76050e-07 {vddd} 2.80000e-07 {vddd} 2.80050e-07 0 2.84000e-07 0 2.84050e-07 {vddd} 2.88000e-07 {vddd} 2.88050e-07 0 2.92000e-07 0 2.92050e-07 {vddd} 2.96000e-07 {vddd} 2.96050e-07 0 3.00000e-07 0 3.00050e-07 {vddd} 3.04000e-07 {vddd} 3.04050e-07 0 3.08000e-07 0 3.08050e-07 {vddd} 3.12000e-07 {vddd} 3.12050e-07 0 3.16000e-07 0 3.16050e-07 {vddd} 3.20000e-07 {vddd} 3.20050e-07 0 3.24000e-07 0 3.24050e-07 {vddd} 3.28000e-07 {vddd} 3.28050e-07 0 3.32000e-07 0 3.32050e-07 {vddd} 3.36000e-07 {vddd} 3.36050e-07 0 3.40000e-07 0 3.40050e-07 {vddd} 3.44000e-07 {vddd} 3.44050e-07 0)
vdiva divsa 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.44500e-08 0 4.45000e-08 {vddd} 4.84500e-08 {vddd} 4.85000e-08 0 5.24800e-08 0 5.25300e-08 {vddd} 5.64800e-08 {vddd} 5.65300e-08 0 6.05100e-08 0 6.05600e-08 {vddd} 6.45100e-08 {vddd} 6.45600e-08 0 6.85400e-08 0 6.85900e-08 {vddd} 7.25400e-08 {vddd} 7.25900e-08 0 7.65700e-08 0 7.66200e-08 {vddd} 8.05700e-08 {vddd} 8.06200e-08 0 8.46000e-08 0 8.46500e-08 {vddd} 8.86000e-08 {vddd} 8.86500e-08 0 9.26300e-08 0 9.26800e-08 {vddd} 9.66300e-08 {vddd} 9.66800e-08 0 1.00660e-07 0 1.00710e-07 {vddd} 1.04660e-07 {vddd} 1.04710e-07 0 1.08690e-07 0 1.08740e-07 {vddd} 1.12690e-07 {vddd} 1.12740e-07 0 1.16720e-07 0 1.16770e-07 {vddd} 1.20720e-07 {vddd} 1.20770e-07 0 1.24750e-07 0 1.24800e-07 {vddd} 1.28750e-07 {vddd} 1.28800e-07 0 1.32780e-07 0 1.32830e-07 {vddd} 1.36780e-07 {vddd} 1.36830e-07 0 1.40810e-07 0 1.40860e-07 {vddd} 1.44810e-07 {vddd} 1.44860e-07 0 1.48840e-07 0 1.48890e-07 {vddd} 1.52840e-07 {vddd} 1.52890e-07 0 1.56870e-07 0 1.56920e-07 {vddd} 1.60870e-07 {vddd} 1.60920e-07 0 1.64900e-07 0 1.64950e-07 {vddd} 1.68900e-07 {vddd} 1.68950e-07 0 1.72930e-07 0 1.72980e-07 {vddd} 1.76930e-07 {vddd} 1.76980e-07 0 1.80960e-07 0 1.81010e-07 {vddd} 1.84960e-07 {vddd} 1.85010e-07 0 1.88990e-07 0 1.89040e-07 {vddd} 1.92990e-07 {vddd} 1.93040e-07 0 1.97020e-07 0 1.97070e-07 {vddd} 2.01020e-07 {vddd} 2.01070e-07 0 2.05050e-07 0 2.05100e-07 {vddd} 2.09050e-07 {vddd} 2.09100e-07 0 2.13080e-07 0 2.13130e-07 {vddd} 2.17080e-07 {vddd} 2.17130e-07 0 2.21110e-07 0 2.21160e-07 {vddd} 2.25110e-07 {vddd} 2.25160e-07 0 2.29140e-07 0 2.29190e-07 {vddd} 2.33140e-07 {vddd} 2.33190e-07 0 2.37170e-07 0 2.37220e-07 {vddd} 2.41170e-07 {vddd} 2.41220e-07 0 2.45200e-07 0 2.45250e-07 {vddd} 2.49200e-07 {vddd} 2.49250e-07 0 2.53230e-07 0 2.53280e-07 {vddd} 2.57230e-07 {vddd} 2.57280e-07 0 2.61260e-07 0 2.61310e-07 {vddd} 2.65260e-07 {vddd} 2.65310e-07 0 2.69290e-07 0 2.69340e-07 {vddd} 2.73290e-07 {vddd} 2.73340e-07 0 2.77320e-07 0 2.77370e-07 {vddd} 2.81320e-07 {vddd} 2.81370e-07 0 2.85350e-07 0 2.85400e-07 {vddd} 2.89350e-07 {vddd} 2.89400e-07 0 2.93350e-07 0 2.93400e-07 {vddd} 2.97350e-07 {vddd} 2.97400e-07 0 3.01350e-07 0 3.01400e-07 {vddd} 3.05350e-07 {vddd} 3.05400e-07 0 3.09350e-07 0 3.09400e-07 {vddd} 3.13350e-07 {vddd} 3.13400e-07 0 3.17350e-07 0 3.17400e-07 {vddd} 3.21350e-07 {vddd} 3.21400e-07 0 3.25350e-07 0 3.25400e-07 {vddd} 3.29350e-07 {vddd} 3.29400e-07 0 3.33350e-07 0 3.33400e-07 {vddd} 3.37350e-07 {vddd} 3.37400e-07 0 3.41350e-07 0 3.41400e-07 {vddd} 3.45350e-07 {vddd} 3.45400e-07 0)
vdivb divsb 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.35500e-08 0 4.36000e-08 {vddd} 4.75500e-08 {vddd} 4.76000e-08 0 5.15200e-08 0 5.15700e-08 {vddd} 5.55200e-08 {vddd} 5.55700e-08 0 5.94900e-08 0 5.95400e-08 {vddd} 6.34900e-08 {vddd} 6.35400e-08 0 6.74600e-08 0 6.75100e-08 {vddd} 7.14600e-08 {vddd} 7.15100e-08 0 7.54300e-08 0 7.54800e-08 {vddd} 7.94300e-08 {vddd} 7.94800e-08 0 8.34000e-08 0 8.34500e-08 {vddd} 8.74000e-08 {vddd} 8.74500e-08 0 9.13700e-08 0 9.14200e-08 {vddd} 9.53700e-08 {vddd} 9.54200e-08 0 9.93400e-08 0 9.93900e-08 {vddd} 1.03340e-07 {vddd} 1.03390e-07 0 1.07310e-07 0 1.07360e-07 {vddd} 1.11310e-07 {vddd} 1.11360e-07 0 1.15280e-07 0 1.15330e-07 {vddd} 1.19280e-07 {vddd} 1.19330e-07 0 1.23250e-07 0 1.23300e-07 {vddd} 1.27250e-07 {vddd} 1.27300e-07 0 1.31220e-07 0 1.31270e-07 {vddd} 1.35220e-07 {vddd} 1.35270e-07 0 1.39190e-07 0 1.39240e-07 {vddd} 1.43190e-07 {vddd} 1.43240e-07 0 1.47160e-07 0 1.47210e-07 {vddd} 1.51160e-07 {vddd} 1.51210e-07 0 1.55130e-07 0 1.55180e-07 {vddd} 1.59130e-07 {vddd} 1.59180e-07 0 1.63100e-07 0 1.63150e-07 {vddd} 1.67100e-07 {vddd} 1.67150e-07 0 1.71070e-07 0 1.71120e-07 {vddd} 1.75070e-07 {vddd} 1.75120e-07 0 1.79040e-07 0 1.79090e-07 {vddd} 1.83040e-07 {vddd} 1.83090e-07 0 1.87010e-07 0 1.87060e-07 {vddd} 1.91010e-07 {vddd} 1.91060e-07 0 1.94980e-07 0 1.95030e-07 {vddd} 1.98980e-07 {vddd} 1.99030e-07 0 2.02950e-07 0 2.03000e-07 {vddd} 2.06950e-07 {vddd} 2.07000e-07 0 2.10920e-07 0 2.10970e-07 {vddd} 2.14920e-07 {vddd} 2.14970e-07 0 2.18890e-07 0 2.18940e-07 {vddd} 2.22890e-07 {vddd} 2.22940e-07 0 2.26860e-07 0 2.26910e-07 {vddd} 2.30860e-07 {vddd} 2.30910e-07 0 2.34830e-07 0 2.34880e-07 {vddd} 2.38830e-07 {vddd} 2.38880e-07 0 2.42800e-07 0 2.42850e-07 {vddd} 2.46800e-07 {vddd} 2.46850e-07 0 2.50770e-07 0 2.50820e-07 {vddd} 2.54770e-07 {vddd} 2.54820e-07 0 2.58740e-07 0 2.58790e-07 {vddd} 2.62740e-07 {vddd} 2.62790e-07 0 2.66710e-07 0 2.66760e-07 {vddd} 2.70710e-07 {vddd} 2.70760e-07 0 2.74680e-07 0 2.74730e-07 {vddd} 2.78680e-07 {vddd} 2.78730e-07 0 2.82650e-07 0 2.82700e-07 {vddd} 2.86650e-07 {vddd} 2.86700e-07 0 2.90650e-07 0 2.90700e-07 {vddd} 2.94650e-07 {vddd} 2.94700e-07 0 2.98650e-07 0 2.98700e-07 {vddd} 3.02650e-07 {vddd} 3.02700e-07 0 3.06650e-07 0 3.06700e-07 {vddd} 3.10650e-07 {vddd} 3.10700e-07 0 3.14650e-07 0 3.14700e-07 {vddd} 3.18650e-07 {vddd} 3.18700e-07 0 3.22650e-07 0 3.22700e-07 {vddd} 3.26650e-07 {vddd} 3.26700e-07 0 3.30650e-07 0 3.30700e-07 {vddd} 3.34650e-07 {vddd} 3.34700e-07 0 3.38650e-07 0 3.38700e-07 {vddd} 3.42650e-07 {vddd} 3.42700e-07 0)
* detector a: wsel 0
rrefa refs refra 200
rdiva divsa divra 200
xbra refa refra vddd 0 sg13g2_buf_1
xbda diva divra vddd 0 sg13g2_buf_1
xbwa wsela lo vddd 0 sg13g2_buf_1
xpa vddd 0 refa diva wsela upa upba dna dnba pea pfd
xl1a lua upa vddd 0 sg13g2_buf_2
xl2a luba upba vddd 0 sg13g2_inv_1
xl3a lda dna vddd 0 sg13g2_buf_2
xl4a ldba dnba vddd 0 sg13g2_inv_1
xwupa upa 0 cparasitic c=5f
xwupba upba 0 cparasitic c=5f
xwdna dna 0 cparasitic c=5f
xwdnba dnba 0 cparasitic c=5f
xwpa pea 0 cparasitic c=30f
xlfa lqa lqna refa pea hi vddd 0 sg13g2_dfrbp_1
* detector b: wsel 0
rrefb refs refrb 200
rdivb divsb divrb 200
xbrb refb refrb vddd 0 sg13g2_buf_1
xbdb divb divrb vddd 0 sg13g2_buf_1
xbwb wselb lo vddd 0 sg13g2_buf_1
xpb vddd 0 refb divb wselb upb upbb dnb dnbb peb pfd
xl1b lub upb vddd 0 sg13g2_buf_2
xl2b lubb upbb vddd 0 sg13g2_inv_1
xl3b ldb dnb vddd 0 sg13g2_buf_2
xl4b ldbb dnbb vddd 0 sg13g2_inv_1
xwupb upb 0 cparasitic c=5f
xwupbb upbb 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xwdnbb dnbb 0 cparasitic c=5f
xwpb peb 0 cparasitic c=30f
xlfb lqb lqnb refb peb hi vddd 0 sg13g2_dfrbp_1
.tran 5p 290n 0 40p
.meas tran pfd_rst_delay trig v(xpa.rn) val='vddd/2' fall=1 td=2.70000e-08 targ v(xpa.rstb) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_min_up trig v(upa) val='vddd/2' rise=1 td=2.70000e-08 targ v(upa) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_min_dn trig v(dna) val='vddd/2' rise=1 td=2.70000e-08 targ v(dna) val='vddd/2' fall=1 td=2.70000e-08
.meas tran pfd_rst_delay_ps param='pfd_rst_delay*1e12'
.meas tran pfd_min_up_ps param='pfd_min_up*1e12'
.meas tran pfd_min_dn_ps param='pfd_min_dn*1e12'
.meas tran tfa when v(pea)='vddd/2' fall=1 td=4.40000e-08
.meas tran ka param='floor((tfa - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win0_ref_ps param='(4.50000e-10 + (ka - 3 - 0.5)*3.00000e-11)*1e12'
.meas tran tfb when v(peb)='vddd/2' fall=1 td=4.40000e-08
.meas tran kb param='floor((tfb - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win0_div_ps param='(4.50000e-10 + (kb - 3 - 0.5)*3.00000e-11)*1e12'

.meas tran pfd_reset    param='min(pfd_min_up, pfd_min_dn)'
.meas tran pe_window_ps param='1e-12*min(pfd_win0_ref_ps, pfd_win0_div_ps)'
