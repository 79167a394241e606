* cp_dc
* ------------------------------------------------------------------------------------------
* cp_dc: charge pump currents, quasi-static
* ------------------------------------------------------------------------------------------

* ---- supplies and stand-ins
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Stand in for the bias and ldo blocks, because with a load the two reach no DC operating point
* together at the fast corner.
* bias ib_cp, 1.2 V over 60k rppd
* tracks the corner's rppd
vbgs nbg 0 1.2
xrib nbg nrb 0 rppd w=1u l=233.3u
vam nrb 0 0
fib vdda ib vam 1

* ldo vmid, 16k/28k rppd divider
vreg vreg 0 2.2
xrmt vreg vmid 0 rppd w=1u l=62u
xrmb vmid 0 0 rppd w=1u l=108.7u
xcm vmid 0 cap_cmim w=58u l=58u

* ---- stimulus
* vctrl source, i(vvc) > 0 into vctrl
* phases
*   A   0 .. 4.82 us        Icp per code, UP then DN, vctrl 1.4 V
*   B   4.82 .. 9.92 us     staircases 0.9 .. 1.9 V at codes 0, 7, 15
*   C   9.92 .. 10.97 us    bleed codes and leakage
*   D   10.97 .. 11.12 us   hold with UP asserted
* Phase B gives each code 300 ns to settle (the UP bias node vbp) and each level 30 ns.
vvc vctrl 0 pwl(0.0000e+00 1.4 4.8200e-06 1.4 4.8201e-06 0.9 5.1700e-06 0.9 5.1701e-06 1.0 5.2200e-06 1.0 5.2201e-06 1.1 5.2700e-06 1.1 5.2701e-06 1.2 5.3200e-06 1.2 5.3201e-06 1.3 5.3700e-06 1.3 5.3701e-06 1.4 5.4200e-06 1.4 5.4201e-06 1.5 5.4700e-06 1.5 5.4701e-06 1.6 5.5200e-06 1.6 5.5201e-06 1.7 5.5700e-06 1.7 5.5701e-06 1.8 5.6200e-06 1.8 5.6201e-06 1.9 5.6700e-06 1.9 5.6701e-06 0.9 6.0200e-06 0.9 6.0201e-06 1.0 6.0700e-06 1.0 6.0701e-06 1.1 6.1200e-06 1.1 6.1201e-06 1.2 6.1700e-06 1.2 6.1701e-06 1.3 6.2200e-06 1.3 6.2201e-06 1.4 6.2700e-06 1.4 6.2701e-06 1.5 6.3200e-06 1.5 6.3201e-06 1.6 6.3700e-06 1.6 6.3701e-06 1.7 6.4200e-06 1.7 6.4201e-06 1.8 6.4700e-06 1.8 6.4701e-06 1.9 6.5200e-06 1.9 6.5201e-06 0.9 6.8700e-06 0.9 6.8701e-06 1.0 6.9200e-06 1.0 6.9201e-06 1.1 6.9700e-06 1.1 6.9701e-06 1.2 7.0200e-06 1.2 7.0201e-06 1.3 7.0700e-06 1.3 7.0701e-06 1.4 7.1200e-06 1.4 7.1201e-06 1.5 7.1700e-06 1.5 7.1701e-06 1.6 7.2200e-06 1.6 7.2201e-06 1.7 7.2700e-06 1.7 7.2701e-06 1.8 7.3200e-06 1.8 7.3201e-06 1.9 7.3700e-06 1.9 7.3701e-06 0.9 7.7200e-06 0.9 7.7201e-06 1.0 7.7700e-06 1.0 7.7701e-06 1.1 7.8200e-06 1.1 7.8201e-06 1.2 7.8700e-06 1.2 7.8701e-06 1.3 7.9200e-06 1.3 7.9201e-06 1.4 7.9700e-06 1.4 7.9701e-06 1.5 8.0200e-06 1.5 8.0201e-06 1.6 8.0700e-06 1.6 8.0701e-06 1.7 8.1200e-06 1.7 8.1201e-06 1.8 8.1700e-06 1.8 8.1701e-06 1.9 8.2200e-06 1.9 8.2201e-06 0.9 8.5700e-06 0.9 8.5701e-06 1.0 8.6200e-06 1.0 8.6201e-06 1.1 8.6700e-06 1.1 8.6701e-06 1.2 8.7200e-06 1.2 8.7201e-06 1.3 8.7700e-06 1.3 8.7701e-06 1.4 8.8200e-06 1.4 8.8201e-06 1.5 8.8700e-06 1.5 8.8701e-06 1.6 8.9200e-06 1.6 8.9201e-06 1.7 8.9700e-06 1.7 8.9701e-06 1.8 9.0200e-06 1.8 9.0201e-06 1.9 9.0700e-06 1.9 9.0701e-06 0.9 9.4200e-06 0.9 9.4201e-06 1.0 9.4700e-06 1.0 9.4701e-06 1.1 9.5200e-06 1.1 9.5201e-06 1.2 9.5700e-06 1.2 9.5701e-06 1.3 9.6200e-06 1.3 9.6201e-06 1.4 9.6700e-06 1.4 9.6701e-06 1.5 9.7200e-06 1.5 9.7201e-06 1.6 9.7700e-06 1.6 9.7701e-06 1.7 9.8200e-06 1.7 9.8201e-06 1.8 9.8700e-06 1.8 9.8701e-06 1.9 9.9200e-06 1.9 9.9201e-06 1.4 1.0670e-05 1.4 1.0670e-05 0.9 1.0820e-05 0.9 1.0820e-05 1.9 1.0970e-05 1.9 1.0970e-05 1.4)

* Drive every control from a bench PWL with 100 ps edges into a kit buffer on VDDD, as the
* logic's cosim bridge does in the loop.
* pump current code
vc0 sc0 0 pwl(0.0000e+00 0 1.7000e-07 0 1.7010e-07 {vddd} 3.2000e-07 {vddd} 3.2010e-07 0 4.7000e-07 0 4.7010e-07 {vddd} 6.2000e-07 {vddd} 6.2010e-07 0 7.7000e-07 0 7.7010e-07 {vddd} 9.2000e-07 {vddd} 9.2010e-07 0 1.0700e-06 0 1.0701e-06 {vddd} 1.2200e-06 {vddd} 1.2201e-06 0 1.3700e-06 0 1.3701e-06 {vddd} 1.5200e-06 {vddd} 1.5201e-06 0 1.6700e-06 0 1.6701e-06 {vddd} 1.8200e-06 {vddd} 1.8201e-06 0 1.9700e-06 0 1.9701e-06 {vddd} 2.1200e-06 {vddd} 2.1201e-06 0 2.2700e-06 0 2.2701e-06 {vddd} 2.4200e-06 {vddd} 2.4201e-06 0 2.5700e-06 0 2.5701e-06 {vddd} 2.7200e-06 {vddd} 2.7201e-06 0 2.8700e-06 0 2.8701e-06 {vddd} 3.0200e-06 {vddd} 3.0201e-06 0 3.1700e-06 0 3.1701e-06 {vddd} 3.3200e-06 {vddd} 3.3201e-06 0 3.4700e-06 0 3.4701e-06 {vddd} 3.6200e-06 {vddd} 3.6201e-06 0 3.7700e-06 0 3.7701e-06 {vddd} 3.9200e-06 {vddd} 3.9201e-06 0 4.0700e-06 0 4.0701e-06 {vddd} 4.2200e-06 {vddd} 4.2201e-06 0 4.3700e-06 0 4.3701e-06 {vddd} 4.5200e-06 {vddd} 4.5201e-06 0 4.6700e-06 0 4.6701e-06 {vddd} 4.8200e-06 {vddd} 4.8201e-06 0 6.5200e-06 0 6.5201e-06 {vddd} 1.0370e-05 {vddd} 1.0370e-05 0 1.0520e-05 0 1.0520e-05 {vddd})
rc0 sc0 tc0 200
xc0 icp0 tc0 vddd 0 sg13g2_buf_1
vc1 sc1 0 pwl(0.0000e+00 0 3.2000e-07 0 3.2010e-07 {vddd} 6.2000e-07 {vddd} 6.2010e-07 0 9.2000e-07 0 9.2010e-07 {vddd} 1.2200e-06 {vddd} 1.2201e-06 0 1.5200e-06 0 1.5201e-06 {vddd} 1.8200e-06 {vddd} 1.8201e-06 0 2.1200e-06 0 2.1201e-06 {vddd} 2.4200e-06 {vddd} 2.4201e-06 0 2.7200e-06 0 2.7201e-06 {vddd} 3.0200e-06 {vddd} 3.0201e-06 0 3.3200e-06 0 3.3201e-06 {vddd} 3.6200e-06 {vddd} 3.6201e-06 0 3.9200e-06 0 3.9201e-06 {vddd} 4.2200e-06 {vddd} 4.2201e-06 0 4.5200e-06 0 4.5201e-06 {vddd} 4.8200e-06 {vddd} 4.8201e-06 0 6.5200e-06 0 6.5201e-06 {vddd} 1.0370e-05 {vddd} 1.0370e-05 0 1.0520e-05 0 1.0520e-05 {vddd})
rc1 sc1 tc1 200
xc1 icp1 tc1 vddd 0 sg13g2_buf_1
vc2 sc2 0 pwl(0.0000e+00 0 6.2000e-07 0 6.2010e-07 {vddd} 1.2200e-06 {vddd} 1.2201e-06 0 1.8200e-06 0 1.8201e-06 {vddd} 2.4200e-06 {vddd} 2.4201e-06 0 3.0200e-06 0 3.0201e-06 {vddd} 3.6200e-06 {vddd} 3.6201e-06 0 4.2200e-06 0 4.2201e-06 {vddd} 4.8200e-06 {vddd} 4.8201e-06 0 6.5200e-06 0 6.5201e-06 {vddd} 1.0370e-05 {vddd} 1.0370e-05 0 1.0520e-05 0 1.0520e-05 {vddd})
rc2 sc2 tc2 200
xc2 icp2 tc2 vddd 0 sg13g2_buf_1
vc3 sc3 0 pwl(0.0000e+00 0 1.2200e-06 0 1.2201e-06 {vddd} 2.4200e-06 {vddd} 2.4201e-06 0 3.6200e-06 0 3.6201e-06 {vddd} 4.8200e-06 {vddd} 4.8201e-06 0 8.2200e-06 0 8.2201e-06 {vddd} 9.9200e-06 {vddd} 9.9201e-06 0 1.0520e-05 0 1.0520e-05 {vddd} 1.0670e-05 {vddd} 1.0670e-05 0)
rc3 sc3 tc3 200
xc3 icp3 tc3 vddd 0 sg13g2_buf_1
* bleed code
vb0 sb0 0 pwl(0.0000e+00 0 9.9200e-06 0 9.9201e-06 {vddd} 1.0070e-05 {vddd} 1.0070e-05 0 1.0220e-05 0 1.0220e-05 {vddd} 1.0370e-05 {vddd} 1.0370e-05 0)
rb0 sb0 tb0 200
xb0 bleed0 tb0 vddd 0 sg13g2_buf_1
vb1 sb1 0 pwl(0.0000e+00 0 1.0070e-05 0 1.0070e-05 {vddd} 1.0670e-05 {vddd} 1.0670e-05 0)
rb1 sb1 tb1 200
xb1 bleed1 tb1 vddd 0 sg13g2_buf_1
* hold
vh sh 0 pwl(0.0000e+00 0 1.0970e-05 0 1.0970e-05 {vddd})
rh sh th 200
xh hold th vddd 0 sg13g2_buf_1
* up and dn, as the detector's
vu su 0 pwl(0.0000e+00 0 2.0000e-08 0 2.0100e-08 {vddd} 2.4200e-06 {vddd} 2.4201e-06 0 4.8200e-06 0 4.8201e-06 {vddd} 5.6700e-06 {vddd} 5.6701e-06 0 6.5200e-06 0 6.5201e-06 {vddd} 7.3700e-06 {vddd} 7.3701e-06 0 8.2200e-06 0 8.2201e-06 {vddd} 9.0700e-06 {vddd} 9.0701e-06 0 1.0970e-05 0 1.0970e-05 {vddd})
ru su tu 200
xuq qu tu vddd 0 sg13g2_buf_1
xu1 up qu vddd 0 sg13g2_buf_2
xu2 upb qu vddd 0 sg13g2_inv_2
vd sd 0 pwl(0.0000e+00 0 2.4200e-06 0 2.4201e-06 {vddd} 4.8200e-06 {vddd} 4.8201e-06 0 5.6700e-06 0 5.6701e-06 {vddd} 6.5200e-06 {vddd} 6.5201e-06 0 7.3700e-06 0 7.3701e-06 {vddd} 8.2200e-06 {vddd} 8.2201e-06 0 9.0700e-06 0 9.0701e-06 {vddd} 9.9200e-06 {vddd} 9.9201e-06 0)
rd sd td 200
xdq qd td vddd 0 sg13g2_buf_1
xd1 dn qd vddd 0 sg13g2_buf_2
xd2 dnb qd vddd 0 sg13g2_inv_2

* ---- pump
* Start the UP switch latch in its dump state, as the logic's hold leaves it.
xcp vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl cp
.ic v(xcp.gon)={vdd} v(xcp.goff)={vdd-1.1}
.tran 0.5n 1.1120e-05 0 2n

* ---- averages
* phase A, UP
.meas tran iu_c0 avg i(vvc) from=1.3000e-07 to=1.6800e-07
.meas tran iu_c1 avg i(vvc) from=2.8000e-07 to=3.1800e-07
.meas tran iu_c2 avg i(vvc) from=4.3000e-07 to=4.6800e-07
.meas tran iu_c3 avg i(vvc) from=5.8000e-07 to=6.1800e-07
.meas tran iu_c4 avg i(vvc) from=7.3000e-07 to=7.6800e-07
.meas tran iu_c5 avg i(vvc) from=8.8000e-07 to=9.1800e-07
.meas tran iu_c6 avg i(vvc) from=1.0300e-06 to=1.0680e-06
.meas tran iu_c7 avg i(vvc) from=1.1800e-06 to=1.2180e-06
.meas tran iu_c8 avg i(vvc) from=1.3300e-06 to=1.3680e-06
.meas tran iu_c9 avg i(vvc) from=1.4800e-06 to=1.5180e-06
.meas tran iu_c10 avg i(vvc) from=1.6300e-06 to=1.6680e-06
.meas tran iu_c11 avg i(vvc) from=1.7800e-06 to=1.8180e-06
.meas tran iu_c12 avg i(vvc) from=1.9300e-06 to=1.9680e-06
.meas tran iu_c13 avg i(vvc) from=2.0800e-06 to=2.1180e-06
.meas tran iu_c14 avg i(vvc) from=2.2300e-06 to=2.2680e-06
.meas tran iu_c15 avg i(vvc) from=2.3800e-06 to=2.4180e-06
* phase A, DN
.meas tran id_c0 avg i(vvc) from=2.5300e-06 to=2.5680e-06
.meas tran id_c1 avg i(vvc) from=2.6800e-06 to=2.7180e-06
.meas tran id_c2 avg i(vvc) from=2.8300e-06 to=2.8680e-06
.meas tran id_c3 avg i(vvc) from=2.9800e-06 to=3.0180e-06
.meas tran id_c4 avg i(vvc) from=3.1300e-06 to=3.1680e-06
.meas tran id_c5 avg i(vvc) from=3.2800e-06 to=3.3180e-06
.meas tran id_c6 avg i(vvc) from=3.4300e-06 to=3.4680e-06
.meas tran id_c7 avg i(vvc) from=3.5800e-06 to=3.6180e-06
.meas tran id_c8 avg i(vvc) from=3.7300e-06 to=3.7680e-06
.meas tran id_c9 avg i(vvc) from=3.8800e-06 to=3.9180e-06
.meas tran id_c10 avg i(vvc) from=4.0300e-06 to=4.0680e-06
.meas tran id_c11 avg i(vvc) from=4.1800e-06 to=4.2180e-06
.meas tran id_c12 avg i(vvc) from=4.3300e-06 to=4.3680e-06
.meas tran id_c13 avg i(vvc) from=4.4800e-06 to=4.5180e-06
.meas tran id_c14 avg i(vvc) from=4.6300e-06 to=4.6680e-06
.meas tran id_c15 avg i(vvc) from=4.7800e-06 to=4.8180e-06
* phase B, code 0
.meas tran wu0_0 avg i(vvc) from=5.1500e-06 to=5.1680e-06
.meas tran wu0_1 avg i(vvc) from=5.2000e-06 to=5.2180e-06
.meas tran wu0_2 avg i(vvc) from=5.2500e-06 to=5.2680e-06
.meas tran wu0_3 avg i(vvc) from=5.3000e-06 to=5.3180e-06
.meas tran wu0_4 avg i(vvc) from=5.3500e-06 to=5.3680e-06
.meas tran wu0_5 avg i(vvc) from=5.4000e-06 to=5.4180e-06
.meas tran wu0_6 avg i(vvc) from=5.4500e-06 to=5.4680e-06
.meas tran wu0_7 avg i(vvc) from=5.5000e-06 to=5.5180e-06
.meas tran wu0_8 avg i(vvc) from=5.5500e-06 to=5.5680e-06
.meas tran wu0_9 avg i(vvc) from=5.6000e-06 to=5.6180e-06
.meas tran wu0_10 avg i(vvc) from=5.6500e-06 to=5.6680e-06
.meas tran wd0_0 avg i(vvc) from=6.0000e-06 to=6.0180e-06
.meas tran wd0_1 avg i(vvc) from=6.0500e-06 to=6.0680e-06
.meas tran wd0_2 avg i(vvc) from=6.1000e-06 to=6.1180e-06
.meas tran wd0_3 avg i(vvc) from=6.1500e-06 to=6.1680e-06
.meas tran wd0_4 avg i(vvc) from=6.2000e-06 to=6.2180e-06
.meas tran wd0_5 avg i(vvc) from=6.2500e-06 to=6.2680e-06
.meas tran wd0_6 avg i(vvc) from=6.3000e-06 to=6.3180e-06
.meas tran wd0_7 avg i(vvc) from=6.3500e-06 to=6.3680e-06
.meas tran wd0_8 avg i(vvc) from=6.4000e-06 to=6.4180e-06
.meas tran wd0_9 avg i(vvc) from=6.4500e-06 to=6.4680e-06
.meas tran wd0_10 avg i(vvc) from=6.5000e-06 to=6.5180e-06
* phase B, code 7
.meas tran wu7_0 avg i(vvc) from=6.8500e-06 to=6.8680e-06
.meas tran wu7_1 avg i(vvc) from=6.9000e-06 to=6.9180e-06
.meas tran wu7_2 avg i(vvc) from=6.9500e-06 to=6.9680e-06
.meas tran wu7_3 avg i(vvc) from=7.0000e-06 to=7.0180e-06
.meas tran wu7_4 avg i(vvc) from=7.0500e-06 to=7.0680e-06
.meas tran wu7_5 avg i(vvc) from=7.1000e-06 to=7.1180e-06
.meas tran wu7_6 avg i(vvc) from=7.1500e-06 to=7.1680e-06
.meas tran wu7_7 avg i(vvc) from=7.2000e-06 to=7.2180e-06
.meas tran wu7_8 avg i(vvc) from=7.2500e-06 to=7.2680e-06
.meas tran wu7_9 avg i(vvc) from=7.3000e-06 to=7.3180e-06
.meas tran wu7_10 avg i(vvc) from=7.3500e-06 to=7.3680e-06
.meas tran wd7_0 avg i(vvc) from=7.7000e-06 to=7.7180e-06
.meas tran wd7_1 avg i(vvc) from=7.7500e-06 to=7.7680e-06
.meas tran wd7_2 avg i(vvc) from=7.8000e-06 to=7.8180e-06
.meas tran wd7_3 avg i(vvc) from=7.8500e-06 to=7.8680e-06
.meas tran wd7_4 avg i(vvc) from=7.9000e-06 to=7.9180e-06
.meas tran wd7_5 avg i(vvc) from=7.9500e-06 to=7.9680e-06
.meas tran wd7_6 avg i(vvc) from=8.0000e-06 to=8.0180e-06
.meas tran wd7_7 avg i(vvc) from=8.0500e-06 to=8.0680e-06
.meas tran wd7_8 avg i(vvc) from=8.1000e-06 to=8.1180e-06
.meas tran wd7_9 avg i(vvc) from=8.1500e-06 to=8.1680e-06
.meas tran wd7_10 avg i(vvc) from=8.2000e-06 to=8.2180e-06
* phase B, code 15
.meas tran wu15_0 avg i(vvc) from=8.5500e-06 to=8.5680e-06
.meas tran wu15_1 avg i(vvc) from=8.6000e-06 to=8.6180e-06
.meas tran wu15_2 avg i(vvc) from=8.6500e-06 to=8.6680e-06
.meas tran wu15_3 avg i(vvc) from=8.7000e-06 to=8.7180e-06
.meas tran wu15_4 avg i(vvc) from=8.7500e-06 to=8.7680e-06
.meas tran wu15_5 avg i(vvc) from=8.8000e-06 to=8.8180e-06
.meas tran wu15_6 avg i(vvc) from=8.8500e-06 to=8.8680e-06
.meas tran wu15_7 avg i(vvc) from=8.9000e-06 to=8.9180e-06
.meas tran wu15_8 avg i(vvc) from=8.9500e-06 to=8.9680e-06
.meas tran wu15_9 avg i(vvc) from=9.0000e-06 to=9.0180e-06
.meas tran wu15_10 avg i(vvc) from=9.0500e-06 to=9.0680e-06
.meas tran wd15_0 avg i(vvc) from=9.4000e-06 to=9.4180e-06
.meas tran wd15_1 avg i(vvc) from=9.4500e-06 to=9.4680e-06
.meas tran wd15_2 avg i(vvc) from=9.5000e-06 to=9.5180e-06
.meas tran wd15_3 avg i(vvc) from=9.5500e-06 to=9.5680e-06
.meas tran wd15_4 avg i(vvc) from=9.6000e-06 to=9.6180e-06
.meas tran wd15_5 avg i(vvc) from=9.6500e-06 to=9.6680e-06
.meas tran wd15_6 avg i(vvc) from=9.7000e-06 to=9.7180e-06
.meas tran wd15_7 avg i(vvc) from=9.7500e-06 to=9.7680e-06
.meas tran wd15_8 avg i(vvc) from=9.8000e-06 to=9.8180e-06
.meas tran wd15_9 avg i(vvc) from=9.8500e-06 to=9.8680e-06
.meas tran wd15_10 avg i(vvc) from=9.9000e-06 to=9.9180e-06
* phase C, bleed and leakage
.meas tran bl1_c7 avg i(vvc) from=1.0030e-05 to=1.0068e-05
.meas tran bl2_c7 avg i(vvc) from=1.0180e-05 to=1.0218e-05
.meas tran bl3_c7 avg i(vvc) from=1.0330e-05 to=1.0368e-05
.meas tran bl2_c0 avg i(vvc) from=1.0480e-05 to=1.0518e-05
.meas tran bl2_c15 avg i(vvc) from=1.0630e-05 to=1.0668e-05
.meas tran lk0 avg i(vvc) from=1.0780e-05 to=1.0818e-05
.meas tran ivdda avg i(vdda) from=1.0780e-05 to=1.0818e-05
.meas tran ivddd avg i(vddd) from=1.0780e-05 to=1.0818e-05
.meas tran lk1 avg i(vvc) from=1.0930e-05 to=1.0968e-05
* phase D, hold
.meas tran hold_i avg i(vvc) from=1.1080e-05 to=1.1118e-05
.meas tran hold_vmid avg v(vmid) from=1.1080e-05 to=1.1118e-05

* ---- figures
* Icp per code, mean of UP and DN
.meas tran cp_icp_c0_ua param='(iu_c0 - id_c0)/2*1e6'
.meas tran cp_icp_c1_ua param='(iu_c1 - id_c1)/2*1e6'
.meas tran cp_icp_c2_ua param='(iu_c2 - id_c2)/2*1e6'
.meas tran cp_icp_c3_ua param='(iu_c3 - id_c3)/2*1e6'
.meas tran cp_icp_c4_ua param='(iu_c4 - id_c4)/2*1e6'
.meas tran cp_icp_c5_ua param='(iu_c5 - id_c5)/2*1e6'
.meas tran cp_icp_c6_ua param='(iu_c6 - id_c6)/2*1e6'
.meas tran cp_icp_c7_ua param='(iu_c7 - id_c7)/2*1e6'
.meas tran cp_icp_c8_ua param='(iu_c8 - id_c8)/2*1e6'
.meas tran cp_icp_c9_ua param='(iu_c9 - id_c9)/2*1e6'
.meas tran cp_icp_c10_ua param='(iu_c10 - id_c10)/2*1e6'
.meas tran cp_icp_c11_ua param='(iu_c11 - id_c11)/2*1e6'
.meas tran cp_icp_c12_ua param='(iu_c12 - id_c12)/2*1e6'
.meas tran cp_icp_c13_ua param='(iu_c13 - id_c13)/2*1e6'
.meas tran cp_icp_c14_ua param='(iu_c14 - id_c14)/2*1e6'
.meas tran cp_icp_c15_ua param='(iu_c15 - id_c15)/2*1e6'
.meas tran ib_ref avg i(vam) from=2.0000e-08 to=1.1120e-05
.meas tran cp_ib_ua param='ib_ref*1e6'

* Compare with (80 + 11.333*code) * ib/20uA, because the table scales with ib (vbg/R_rppd).
.meas tran cp_icp_err_max_pct param='100*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(abs((iu_c0 - id_c0)/2/((80 + 11.333*0)*ib_ref/20) - 1),abs((iu_c1 - id_c1)/2/((80 + 11.333*1)*ib_ref/20) - 1)),abs((iu_c2 - id_c2)/2/((80 + 11.333*2)*ib_ref/20) - 1)),abs((iu_c3 - id_c3)/2/((80 + 11.333*3)*ib_ref/20) - 1)),abs((iu_c4 - id_c4)/2/((80 + 11.333*4)*ib_ref/20) - 1)),abs((iu_c5 - id_c5)/2/((80 + 11.333*5)*ib_ref/20) - 1)),abs((iu_c6 - id_c6)/2/((80 + 11.333*6)*ib_ref/20) - 1)),abs((iu_c7 - id_c7)/2/((80 + 11.333*7)*ib_ref/20) - 1)),abs((iu_c8 - id_c8)/2/((80 + 11.333*8)*ib_ref/20) - 1)),abs((iu_c9 - id_c9)/2/((80 + 11.333*9)*ib_ref/20) - 1)),abs((iu_c10 - id_c10)/2/((80 + 11.333*10)*ib_ref/20) - 1)),abs((iu_c11 - id_c11)/2/((80 + 11.333*11)*ib_ref/20) - 1)),abs((iu_c12 - id_c12)/2/((80 + 11.333*12)*ib_ref/20) - 1)),abs((iu_c13 - id_c13)/2/((80 + 11.333*13)*ib_ref/20) - 1)),abs((iu_c14 - id_c14)/2/((80 + 11.333*14)*ib_ref/20) - 1)),abs((iu_c15 - id_c15)/2/((80 + 11.333*15)*ib_ref/20) - 1))'

* UP/DN mismatch over the window
.meas tran cp_mism_c0_pct param='100*max(max(max(max(max(max(max(max(max(max(abs((wu0_0 + wd0_0)/((wu0_0 - wd0_0)/2)),abs((wu0_1 + wd0_1)/((wu0_1 - wd0_1)/2))),abs((wu0_2 + wd0_2)/((wu0_2 - wd0_2)/2))),abs((wu0_3 + wd0_3)/((wu0_3 - wd0_3)/2))),abs((wu0_4 + wd0_4)/((wu0_4 - wd0_4)/2))),abs((wu0_5 + wd0_5)/((wu0_5 - wd0_5)/2))),abs((wu0_6 + wd0_6)/((wu0_6 - wd0_6)/2))),abs((wu0_7 + wd0_7)/((wu0_7 - wd0_7)/2))),abs((wu0_8 + wd0_8)/((wu0_8 - wd0_8)/2))),abs((wu0_9 + wd0_9)/((wu0_9 - wd0_9)/2))),abs((wu0_10 + wd0_10)/((wu0_10 - wd0_10)/2)))'
.meas tran cp_mism_c7_pct param='100*max(max(max(max(max(max(max(max(max(max(abs((wu7_0 + wd7_0)/((wu7_0 - wd7_0)/2)),abs((wu7_1 + wd7_1)/((wu7_1 - wd7_1)/2))),abs((wu7_2 + wd7_2)/((wu7_2 - wd7_2)/2))),abs((wu7_3 + wd7_3)/((wu7_3 - wd7_3)/2))),abs((wu7_4 + wd7_4)/((wu7_4 - wd7_4)/2))),abs((wu7_5 + wd7_5)/((wu7_5 - wd7_5)/2))),abs((wu7_6 + wd7_6)/((wu7_6 - wd7_6)/2))),abs((wu7_7 + wd7_7)/((wu7_7 - wd7_7)/2))),abs((wu7_8 + wd7_8)/((wu7_8 - wd7_8)/2))),abs((wu7_9 + wd7_9)/((wu7_9 - wd7_9)/2))),abs((wu7_10 + wd7_10)/((wu7_10 - wd7_10)/2)))'
.meas tran cp_mism_c15_pct param='100*max(max(max(max(max(max(max(max(max(max(abs((wu15_0 + wd15_0)/((wu15_0 - wd15_0)/2)),abs((wu15_1 + wd15_1)/((wu15_1 - wd15_1)/2))),abs((wu15_2 + wd15_2)/((wu15_2 - wd15_2)/2))),abs((wu15_3 + wd15_3)/((wu15_3 - wd15_3)/2))),abs((wu15_4 + wd15_4)/((wu15_4 - wd15_4)/2))),abs((wu15_5 + wd15_5)/((wu15_5 - wd15_5)/2))),abs((wu15_6 + wd15_6)/((wu15_6 - wd15_6)/2))),abs((wu15_7 + wd15_7)/((wu15_7 - wd15_7)/2))),abs((wu15_8 + wd15_8)/((wu15_8 - wd15_8)/2))),abs((wu15_9 + wd15_9)/((wu15_9 - wd15_9)/2))),abs((wu15_10 + wd15_10)/((wu15_10 - wd15_10)/2)))'
.meas tran cp_mismatch_max_pct param='max(max(cp_mism_c0_pct, cp_mism_c7_pct), cp_mism_c15_pct)'

* window edges, code 7
.meas tran cp_iup_c7_v09_ua param='wu7_0*1e6'
.meas tran cp_iup_c7_v19_ua param='wu7_10*1e6'
.meas tran cp_idn_c7_v09_ua param='-wd7_0*1e6'
.meas tran cp_idn_c7_v19_ua param='-wd7_10*1e6'

* bleed share of Icp, sinking (i(vvc) < 0)
.meas tran cp_bleed1_c7_pct param='-100*bl1_c7/((iu_c7 - id_c7)/2)'
.meas tran cp_bleed2_c7_pct param='-100*bl2_c7/((iu_c7 - id_c7)/2)'
.meas tran cp_bleed3_c7_pct param='-100*bl3_c7/((iu_c7 - id_c7)/2)'
.meas tran cp_bleed2_c0_pct param='-100*bl2_c0/((iu_c0 - id_c0)/2)'
.meas tran cp_bleed2_c15_pct param='-100*bl2_c15/((iu_c15 - id_c15)/2)'

* leakage, hold and idle power
.meas tran cp_leak_v09_na param='lk0*1e9'
.meas tran cp_leak_v19_na param='lk1*1e9'
.meas tran cp_hold_iout_na param='hold_i*1e9'
.meas tran cp_hold_vmid_v param='hold_vmid'
.meas tran cp_power_idle_uw param='-(ivdda*vdd + ivddd*vddd)*1e6'
