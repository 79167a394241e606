* ------------------------------------------------------------------------------------------
* blocks_cp_widths: pump charge against pulse width at vmid
* ------------------------------------------------------------------------------------------
* The pump, its bias, regulator, filter and drive as in benches/blocks_cp_pulse.sp, vs held at
* 1.4 V, codes 5 and 13 (T14). 584 ns of transient.

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* ------------------------------------------------------------------------------------------
* bias and regulator
* ------------------------------------------------------------------------------------------
* Bias outputs that feed no block here sink into diode-connected kit devices.
xbias   vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xsink2  ib_dac   ib_dac   0 0 sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   0 0 sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  0 0 sg13_hv_nmos w=4u l=1u
xsink6  ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xsink7  ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   0 0 sg13_hv_nmos w=4u l=1u
xsink9  ib_cnt   ib_cnt   0 0 sg13_hv_nmos w=4u l=1u
xsink10 ib_ob    ib_ob    0 0 sg13_hv_nmos w=4u l=1u
xtiehi  hi vddd 0 sg13g2_tiehi
xtielo  lo vddd 0 sg13g2_tielo
xben    en hi vddd 0 sg13g2_buf_1
xldo    vdda 0 vbg ib_ldo en vreg vmid ldo

* ------------------------------------------------------------------------------------------
* schedule
* ------------------------------------------------------------------------------------------
* From 100 ns, 240 ns at code 5, then 240 ns at code 13: a settling slot and an idle slot of
* 8 ns, then UP and DN pulses of 0.4, 0.6, 0.8, 1.0, 1.3, 1.7, 2.2 and 2.8 ns at the sources in
* 8 ns slots, then of 4, 6 and 8 ns in 16 ns slots, each from 1 ns into its slot. A pair of
* pulses at 20 and 24 ns sets the latches first, as the logic's first pulses do. The PWL times
* below are this schedule written out, with 40 ps edges.
.param t0=100n tr=40p
vup sup1 0 pwl(0.000n 0 19.980n 0 20.020n {vddd} 21.780n {vddd} 21.820n 0 116.980n 0 117.020n {vddd} 117.380n {vddd} 117.420n 0 132.980n 0 133.020n {vddd}
+ 133.580n {vddd} 133.620n 0 148.980n 0 149.020n {vddd} 149.780n {vddd} 149.820n 0
+ 164.980n 0 165.020n {vddd} 165.980n {vddd} 166.020n 0 180.980n 0 181.020n {vddd}
+ 182.280n {vddd} 182.320n 0 196.980n 0 197.020n {vddd} 198.680n {vddd} 198.720n 0
+ 212.980n 0 213.020n {vddd} 215.180n {vddd} 215.220n 0 228.980n 0 229.020n {vddd}
+ 231.780n {vddd} 231.820n 0 244.980n 0 245.020n {vddd} 248.980n {vddd} 249.020n 0
+ 276.980n 0 277.020n {vddd} 282.980n {vddd} 283.020n 0 308.980n 0 309.020n {vddd}
+ 316.980n {vddd} 317.020n 0 356.980n 0 357.020n {vddd} 357.380n {vddd} 357.420n 0
+ 372.980n 0 373.020n {vddd} 373.580n {vddd} 373.620n 0 388.980n 0 389.020n {vddd}
+ 389.780n {vddd} 389.820n 0 404.980n 0 405.020n {vddd} 405.980n {vddd} 406.020n 0
+ 420.980n 0 421.020n {vddd} 422.280n {vddd} 422.320n 0 436.980n 0 437.020n {vddd}
+ 438.680n {vddd} 438.720n 0 452.980n 0 453.020n {vddd} 455.180n {vddd} 455.220n 0
+ 468.980n 0 469.020n {vddd} 471.780n {vddd} 471.820n 0 484.980n 0 485.020n {vddd}
+ 488.980n {vddd} 489.020n 0 516.980n 0 517.020n {vddd} 522.980n {vddd} 523.020n 0
+ 548.980n 0 549.020n {vddd} 556.980n {vddd} 557.020n 0)
vdn sdn1 0 pwl(0.000n 0 23.980n 0 24.020n {vddd} 25.780n {vddd} 25.820n 0 124.980n 0 125.020n {vddd} 125.380n {vddd} 125.420n 0 140.980n 0 141.020n {vddd}
+ 141.580n {vddd} 141.620n 0 156.980n 0 157.020n {vddd} 157.780n {vddd} 157.820n 0
+ 172.980n 0 173.020n {vddd} 173.980n {vddd} 174.020n 0 188.980n 0 189.020n {vddd}
+ 190.280n {vddd} 190.320n 0 204.980n 0 205.020n {vddd} 206.680n {vddd} 206.720n 0
+ 220.980n 0 221.020n {vddd} 223.180n {vddd} 223.220n 0 236.980n 0 237.020n {vddd}
+ 239.780n {vddd} 239.820n 0 260.980n 0 261.020n {vddd} 264.980n {vddd} 265.020n 0
+ 292.980n 0 293.020n {vddd} 298.980n {vddd} 299.020n 0 324.980n 0 325.020n {vddd}
+ 332.980n {vddd} 333.020n 0 364.980n 0 365.020n {vddd} 365.380n {vddd} 365.420n 0
+ 380.980n 0 381.020n {vddd} 381.580n {vddd} 381.620n 0 396.980n 0 397.020n {vddd}
+ 397.780n {vddd} 397.820n 0 412.980n 0 413.020n {vddd} 413.980n {vddd} 414.020n 0
+ 428.980n 0 429.020n {vddd} 430.280n {vddd} 430.320n 0 444.980n 0 445.020n {vddd}
+ 446.680n {vddd} 446.720n 0 460.980n 0 461.020n {vddd} 463.180n {vddd} 463.220n 0
+ 476.980n 0 477.020n {vddd} 479.780n {vddd} 479.820n 0 500.980n 0 501.020n {vddd}
+ 504.980n {vddd} 505.020n 0 532.980n 0 533.020n {vddd} 538.980n {vddd} 539.020n 0
+ 564.980n 0 565.020n {vddd} 572.980n {vddd} 573.020n 0)
vic0 sic0 0 {vddd}
vic1 sic1 0 0
vic2 sic2 0 {vddd}
vic3 sic3 0 pwl(0 0 {t0+240n} 0 {t0+240n+tr} {vddd})
vs   vsn 0 1.4

* ------------------------------------------------------------------------------------------
* drive
* ------------------------------------------------------------------------------------------
rup  sup1 tup  200
rdn  sdn1 tdn  200
ric3 sic3 tic3 200
ric2 sic2 tic2 200
ric1 sic1 tic1 200
ric0 sic0 tic0 200
xuq  qu tup vddd 0 sg13g2_buf_1
xu1  up  qu vddd 0 sg13g2_buf_2
xu2  upb qu vddd 0 sg13g2_inv_2
xdq  qd tdn vddd 0 sg13g2_buf_1
xd1  dn  qd vddd 0 sg13g2_buf_2
xd2  dnb qd vddd 0 sg13g2_inv_2
xc3  icp3   tic3 vddd 0 sg13g2_buf_1
xc2  icp2   tic2 vddd 0 sg13g2_buf_1
xc1  icp1   tic1 vddd 0 sg13g2_buf_1
xc0  icp0   tic0 vddd 0 sg13g2_buf_1
xb1  bleed1 lo   vddd 0 sg13g2_buf_1
xb0  bleed0 lo   vddd 0 sg13g2_buf_1
* hold for the first 10 ns puts the UP latch in its dump state, as the logic's reset does
vhold shold 0 pwl(0 {vddd} 10n {vddd} 10.04n 0)
rhold_in shold thold 200
xh   hold   thold vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------------------
* pump and filter
* ------------------------------------------------------------------------------------------
xcp  vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib_cp vctrl cp
xcvw vctrl 0 cparasitic c=20f
xlpf vctrl ret lpf
* vctrl's DC path, returned through the ammeter too, so that its current counts as the pump's:
* 2 k holds vctrl within millivolts of vs against the idle current and lets the operating
* point's offset decay in 124 ns; at 125 MHz it carries 15% of the current that C2 does
rhold vctrl ret 2k
vamm ret vsn 0

* The UP switch latch starts in its dump state, as the logic's hold leaves it.
.ic v(xcp.gon)={vdd} v(xcp.goff)={vdd-1.1}
.option method=trap
.save v(up) v(dn) v(vctrl) i(vamm)
.control
set noaskquit
optran 1 1 1 10n 100u 0
tran 10p 584n 0 100p
write blocks_cp_widths.raw
.endc
