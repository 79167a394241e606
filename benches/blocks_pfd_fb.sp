* ------------------------------------------------------------------------------------------
* blocks_pfd_fb: detector lock window in fallback
* ------------------------------------------------------------------------------------------
* Detectors c and d of benches/pfd_window.sp (wsel 1, ref leading and div leading), copied with
* their sources and loads and read out in SI units. The window is the narrower of its two
* signs. The sweep steps the error by 60 ps a cycle from 1150 ps.

vddd vddd 0 {vddd}
xth hi vddd 0 sg13g2_tiehi
xtl lo vddd 0 sg13g2_tielo
vref refs 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.40000e-08 0 4.40500e-08 {vddd} 4.80000e-08 {vddd} 4.80500e-08 0 5.20000e-08 0 5.20500e-08 {vddd} 5.60000e-08 {vddd} 5.60500e-08 0 6.00000e-08 0 6.00500e-08 {vddd} 6.40000e-08 {vddd} 6.40500e-08 0 6.80000e-08 0 6.80500e-08 {vddd} 7.20000e-08 {vddd} 7.20500e-08 0 7.60000e-08 0 7.60500e-08 {vddd} 8.00000e-08 {vddd} 8.00500e-08 0 8.40000e-08 0 8.40500e-08 {vddd} 8.80000e-08 {vddd} 8.80500e-08 0 9.20000e-08 0 9.20500e-08 {vddd} 9.60000e-08 {vddd} 9.60500e-08 0 1.00000e-07 0 1.00050e-07 {vddd} 1.04000e-07 {vddd} 1.04050e-07 0 1.08000e-07 0 1.08050e-07 {vddd} 1.12000e-07 {vddd} 1.12050e-07 0 1.16000e-07 0 1.16050e-07 {vddd} 1.20000e-07 {vddd} 1.20050e-07 0 1.24000e-07 0 1.24050e-07 {vddd} 1.28000e-07 {vddd} 1.28050e-07 0 1.32000e-07 0 1.32050e-07 {vddd} 1.36000e-07 {vddd} 1.36050e-07 0 1.40000e-07 0 1.40050e-07 {vddd} 1.44000e-07 {vddd} 1.44050e-07 0 1.48000e-07 0 1.48050e-07 {vddd} 1.52000e-07 {vddd} 1.52050e-07 0 1.56000e-07 0 1.56050e-07 {vddd} 1.60000e-07 {vddd} 1.60050e-07 0 1.64000e-07 0 1.64050e-07 {vddd} 1.68000e-07 {vddd} 1.68050e-07 0 1.72000e-07 0 1.72050e-07 {vddd} 1.76000e-07 {vddd} 1.76050e-07 0 1.80000e-07 0 1.80050e-07 {vddd} 1.84000e-07 {vddd} 1.84050e-07 0 1.88000e-07 0 1.88050e-07 {vddd} 1.92000e-07 {vddd} 1.92050e-07 0 1.96000e-07 0 1.96050e-07 {vddd} 2.00000e-07 {vddd} 2.00050e-07 0 2.04000e-07 0 2.04050e-07 {vddd} 2.08000e-07 {vddd} 2.08050e-07 0 2.12000e-07 0 2.12050e-07 {vddd} 2.16000e-07 {vddd} 2.16050e-07 0 2.20000e-07 0 2.20050e-07 {vddd} 2.24000e-07 {vddd} 2.24050e-07 0 2.28000e-07 0 2.28050e-07 {vddd} 2.32000e-07 {vddd} 2.32050e-07 0 2.36000e-07 0 2.36050e-07 {vddd} 2.40000e-07 {vddd} 2.40050e-07 0 2.44000e-07 0 2.44050e-07 {vddd} 2.48000e-07 {vddd} 2.48050e-07 0 2.52000e-07 0 2.52050e-07 {vddd} 2.56000e-07 {vddd} 2.56050e-07 0 2.60000e-07 0 2.60050e-07 {vddd} 2.64000e-07 {vddd} 2.64050e-07 0 2.68000e-07 0 2.68050e-07 {vddd} 2.72000e-07 {vddd} 2.72050e-07 0 2.76000e-07 0 2.76050e-07 {vddd} 2.80000e-07 {vddd} 2.80050e-07 0 2.84000e-07 0 2.84050e-07 {vddd} 2.88000e-07 {vddd} 2.88050e-07 0 2.92000e-07 0 2.92050e-07 {vddd} 2.96000e-07 {vddd} 2.96050e-07 0 3.00000e-07 0 3.00050e-07 {vddd} 3.04000e-07 {vddd} 3.04050e-07 0 3.08000e-07 0 3.08050e-07 {vddd} 3.12000e-07 {vddd} 3.12050e-07 0 3.16000e-07 0 3.16050e-07 {vddd} 3.20000e-07 {vddd} 3.20050e-07 0 3.24000e-07 0 3.24050e-07 {vddd} 3.28000e-07 {vddd} 3.28050e-07 0 3.32000e-07 0 3.32050e-07 {vddd} 3.36000e-07 {vddd} 3.36050e-07 0 3.40000e-07 0 3.40050e-07 {vddd} 3.44000e-07 {vddd} 3.44050e-07 0)
vdivc divsc 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.51500e-08 0 4.52000e-08 {vddd} 4.91500e-08 {vddd} 4.92000e-08 0 5.32100e-08 0 5.32600e-08 {vddd} 5.72100e-08 {vddd} 5.72600e-08 0 6.12700e-08 0 6.13200e-08 {vddd} 6.52700e-08 {vddd} 6.53200e-08 0 6.93300e-08 0 6.93800e-08 {vddd} 7.33300e-08 {vddd} 7.33800e-08 0 7.73900e-08 0 7.74400e-08 {vddd} 8.13900e-08 {vddd} 8.14400e-08 0 8.54500e-08 0 8.55000e-08 {vddd} 8.94500e-08 {vddd} 8.95000e-08 0 9.35100e-08 0 9.35600e-08 {vddd} 9.75100e-08 {vddd} 9.75600e-08 0 1.01570e-07 0 1.01620e-07 {vddd} 1.05570e-07 {vddd} 1.05620e-07 0 1.09630e-07 0 1.09680e-07 {vddd} 1.13630e-07 {vddd} 1.13680e-07 0 1.17690e-07 0 1.17740e-07 {vddd} 1.21690e-07 {vddd} 1.21740e-07 0 1.25750e-07 0 1.25800e-07 {vddd} 1.29750e-07 {vddd} 1.29800e-07 0 1.33810e-07 0 1.33860e-07 {vddd} 1.37810e-07 {vddd} 1.37860e-07 0 1.41870e-07 0 1.41920e-07 {vddd} 1.45870e-07 {vddd} 1.45920e-07 0 1.49930e-07 0 1.49980e-07 {vddd} 1.53930e-07 {vddd} 1.53980e-07 0 1.57990e-07 0 1.58040e-07 {vddd} 1.61990e-07 {vddd} 1.62040e-07 0 1.66050e-07 0 1.66100e-07 {vddd} 1.70050e-07 {vddd} 1.70100e-07 0 1.74110e-07 0 1.74160e-07 {vddd} 1.78110e-07 {vddd} 1.78160e-07 0 1.82170e-07 0 1.82220e-07 {vddd} 1.86170e-07 {vddd} 1.86220e-07 0 1.90230e-07 0 1.90280e-07 {vddd} 1.94230e-07 {vddd} 1.94280e-07 0 1.98290e-07 0 1.98340e-07 {vddd} 2.02290e-07 {vddd} 2.02340e-07 0 2.06350e-07 0 2.06400e-07 {vddd} 2.10350e-07 {vddd} 2.10400e-07 0 2.14410e-07 0 2.14460e-07 {vddd} 2.18410e-07 {vddd} 2.18460e-07 0 2.22470e-07 0 2.22520e-07 {vddd} 2.26470e-07 {vddd} 2.26520e-07 0 2.30530e-07 0 2.30580e-07 {vddd} 2.34530e-07 {vddd} 2.34580e-07 0 2.38590e-07 0 2.38640e-07 {vddd} 2.42590e-07 {vddd} 2.42640e-07 0 2.46650e-07 0 2.46700e-07 {vddd} 2.50650e-07 {vddd} 2.50700e-07 0 2.54710e-07 0 2.54760e-07 {vddd} 2.58710e-07 {vddd} 2.58760e-07 0 2.62770e-07 0 2.62820e-07 {vddd} 2.66770e-07 {vddd} 2.66820e-07 0 2.70830e-07 0 2.70880e-07 {vddd} 2.74830e-07 {vddd} 2.74880e-07 0 2.78890e-07 0 2.78940e-07 {vddd} 2.82890e-07 {vddd} 2.82940e-07 0 2.86950e-07 0 2.87000e-07 {vddd} 2.90950e-07 {vddd} 2.91000e-07 0 2.95010e-07 0 2.95060e-07 {vddd} 2.99010e-07 {vddd} 2.99060e-07 0 3.03070e-07 0 3.03120e-07 {vddd} 3.07070e-07 {vddd} 3.07120e-07 0 3.11130e-07 0 3.11180e-07 {vddd} 3.15130e-07 {vddd} 3.15180e-07 0 3.19190e-07 0 3.19240e-07 {vddd} 3.23190e-07 {vddd} 3.23240e-07 0 3.27250e-07 0 3.27300e-07 {vddd} 3.31250e-07 {vddd} 3.31300e-07 0 3.35250e-07 0 3.35300e-07 {vddd} 3.39250e-07 {vddd} 3.39300e-07 0 3.43250e-07 0 3.43300e-07 {vddd} 3.47250e-07 {vddd} 3.47300e-07 0)
vdivd divsd 0 pwl(0.00000e+00 0 2.00000e-08 0 2.00500e-08 {vddd} 2.40000e-08 {vddd} 2.40500e-08 0 2.80000e-08 0 2.80500e-08 {vddd} 3.20000e-08 {vddd} 3.20500e-08 0 3.60000e-08 0 3.60500e-08 {vddd} 4.00000e-08 {vddd} 4.00500e-08 0 4.28500e-08 0 4.29000e-08 {vddd} 4.68500e-08 {vddd} 4.69000e-08 0 5.07900e-08 0 5.08400e-08 {vddd} 5.47900e-08 {vddd} 5.48400e-08 0 5.87300e-08 0 5.87800e-08 {vddd} 6.27300e-08 {vddd} 6.27800e-08 0 6.66700e-08 0 6.67200e-08 {vddd} 7.06700e-08 {vddd} 7.07200e-08 0 7.46100e-08 0 7.46600e-08 {vddd} 7.86100e-08 {vddd} 7.86600e-08 0 8.25500e-08 0 8.26000e-08 {vddd} 8.65500e-08 {vddd} 8.66000e-08 0 9.04900e-08 0 9.05400e-08 {vddd} 9.44900e-08 {vddd} 9.45400e-08 0 9.84300e-08 0 9.84800e-08 {vddd} 1.02430e-07 {vddd} 1.02480e-07 0 1.06370e-07 0 1.06420e-07 {vddd} 1.10370e-07 {vddd} 1.10420e-07 0 1.14310e-07 0 1.14360e-07 {vddd} 1.18310e-07 {vddd} 1.18360e-07 0 1.22250e-07 0 1.22300e-07 {vddd} 1.26250e-07 {vddd} 1.26300e-07 0 1.30190e-07 0 1.30240e-07 {vddd} 1.34190e-07 {vddd} 1.34240e-07 0 1.38130e-07 0 1.38180e-07 {vddd} 1.42130e-07 {vddd} 1.42180e-07 0 1.46070e-07 0 1.46120e-07 {vddd} 1.50070e-07 {vddd} 1.50120e-07 0 1.54010e-07 0 1.54060e-07 {vddd} 1.58010e-07 {vddd} 1.58060e-07 0 1.61950e-07 0 1.62000e-07 {vddd} 1.65950e-07 {vddd} 1.66000e-07 0 1.69890e-07 0 1.69940e-07 {vddd} 1.73890e-07 {vddd} 1.73940e-07 0 1.77830e-07 0 1.77880e-07 {vddd} 1.81830e-07 {vddd} 1.81880e-07 0 1.85770e-07 0 1.85820e-07 {vddd} 1.89770e-07 {vddd} 1.89820e-07 0 1.93710e-07 0 1.93760e-07 {vddd} 1.97710e-07 {vddd} 1.97760e-07 0 2.01650e-07 0 2.01700e-07 {vddd} 2.05650e-07 {vddd} 2.05700e-07 0 2.09590e-07 0 2.09640e-07 {vddd} 2.13590e-07 {vddd} 2.13640e-07 0 2.17530e-07 0 2.17580e-07 {vddd} 2.21530e-07 {vddd} 2.21580e-07 0 2.25470e-07 0 2.25520e-07 {vddd} 2.29470e-07 {vddd} 2.29520e-07 0 2.33410e-07 0 2.33460e-07 {vddd} 2.37410e-07 {vddd} 2.37460e-07 0 2.41350e-07 0 2.41400e-07 {vddd} 2.45350e-07 {vddd} 2.45400e-07 0 2.49290e-07 0 2.49340e-07 {vddd} 2.53290e-07 {vddd} 2.53340e-07 0 2.57230e-07 0 2.57280e-07 {vddd} 2.61230e-07 {vddd} 2.61280e-07 0 2.65170e-07 0 2.65220e-07 {vddd} 2.69170e-07 {vddd} 2.69220e-07 0 2.73110e-07 0 2.73160e-07 {vddd} 2.77110e-07 {vddd} 2.77160e-07 0 2.81050e-07 0 2.81100e-07 {vddd} 2.85050e-07 {vddd} 2.85100e-07 0 2.88990e-07 0 2.89040e-07 {vddd} 2.92990e-07 {vddd} 2.93040e-07 0 2.96930e-07 0 2.96980e-07 {vddd} 3.00930e-07 {vddd} 3.00980e-07 0 3.04870e-07 0 3.04920e-07 {vddd} 3.08870e-07 {vddd} 3.08920e-07 0 3.12810e-07 0 3.12860e-07 {vddd} 3.16810e-07 {vddd} 3.16860e-07 0 3.20750e-07 0 3.20800e-07 {vddd} 3.24750e-07 {vddd} 3.24800e-07 0 3.28750e-07 0 3.28800e-07 {vddd} 3.32750e-07 {vddd} 3.32800e-07 0 3.36750e-07 0 3.36800e-07 {vddd} 3.40750e-07 {vddd} 3.40800e-07 0)
* detector c: wsel 1
rrefc refs refrc 200
rdivc divsc divrc 200
xbrc refc refrc vddd 0 sg13g2_buf_1
xbdc divc divrc vddd 0 sg13g2_buf_1
xbwc wselc hi vddd 0 sg13g2_buf_1
xpc vddd 0 refc divc wselc upc upbc dnc dnbc pec pfd
xl1c luc upc vddd 0 sg13g2_buf_2
xl2c lubc upbc vddd 0 sg13g2_inv_1
xl3c ldc dnc vddd 0 sg13g2_buf_2
xl4c ldbc dnbc vddd 0 sg13g2_inv_1
xwupc upc 0 cparasitic c=5f
xwupbc upbc 0 cparasitic c=5f
xwdnc dnc 0 cparasitic c=5f
xwdnbc dnbc 0 cparasitic c=5f
xwpc pec 0 cparasitic c=30f
xlfc lqc lqnc refc pec hi vddd 0 sg13g2_dfrbp_1
* detector d: wsel 1
rrefd refs refrd 200
rdivd divsd divrd 200
xbrd refd refrd vddd 0 sg13g2_buf_1
xbdd divd divrd vddd 0 sg13g2_buf_1
xbwd wseld hi vddd 0 sg13g2_buf_1
xpd vddd 0 refd divd wseld upd upbd dnd dnbd ped pfd
xl1d lud upd vddd 0 sg13g2_buf_2
xl2d lubd upbd vddd 0 sg13g2_inv_1
xl3d ldd dnd vddd 0 sg13g2_buf_2
xl4d ldbd dnbd vddd 0 sg13g2_inv_1
xwupd upd 0 cparasitic c=5f
xwupbd upbd 0 cparasitic c=5f
xwdnd dnd 0 cparasitic c=5f
xwdnbd dnbd 0 cparasitic c=5f
xwpd ped 0 cparasitic c=30f
xlfd lqd lqnd refd ped hi vddd 0 sg13g2_dfrbp_1
.tran 5p 3.4800e-07 0 40p
.meas tran tfc when v(pec)='vddd/2' fall=1 td=4.40000e-08
.meas tran kc param='floor((tfc - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win1_ref_ps param='(1.15000e-09 + (kc - 3 - 0.5)*6.00000e-11)*1e12'
.meas tran tfd when v(ped)='vddd/2' fall=1 td=4.40000e-08
.meas tran kd param='floor((tfd - 2.00000e-08 - 4.00000e-09)/8.00000e-09)'
.meas tran pfd_win1_div_ps param='(1.15000e-09 + (kd - 3 - 0.5)*6.00000e-11)*1e12'

.meas tran pe_window_fb param='1e-12*min(pfd_win1_ref_ps, pfd_win1_div_ps)'
