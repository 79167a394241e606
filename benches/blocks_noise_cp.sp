* ------------------------------------------------------------------------------------------
* blocks_noise_cp: pump output current noise at lock bias
* ------------------------------------------------------------------------------------------
* The pump with its real bias and regulator at the loop's settings near 3.2 GHz (icp 8,
* bleed 2), UP and DN both on: the state of the reset pulse, in which both current sources
* conduct into vctrl. vctrl is held at 1.4 V by the ammeter vvc alone (a series resistor would
* add its own noise), and hsense reads vvc's current as volts (1 V/A).

vdda  vdda 0 {vdd} ac 1
vddd  vddd 0 {vddd}

* bias and regulator; bias outputs that feed no block here sink into kit devices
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

* controls through kit buffers: up, dn high; icp 8; bleed 2; hold low
xuq qu hi vddd 0 sg13g2_buf_1
xu1 up  qu vddd 0 sg13g2_buf_2
xu2 upb qu vddd 0 sg13g2_inv_2
xdq qd hi vddd 0 sg13g2_buf_1
xd1 dn  qd vddd 0 sg13g2_buf_2
xd2 dnb qd vddd 0 sg13g2_inv_2
xc3 icp3   hi vddd 0 sg13g2_buf_1
xc2 icp2   lo vddd 0 sg13g2_buf_1
xc1 icp1   lo vddd 0 sg13g2_buf_1
xc0 icp0   lo vddd 0 sg13g2_buf_1
xb1 bleed1 hi vddd 0 sg13g2_buf_1
xb0 bleed0 lo vddd 0 sg13g2_buf_1
xh  hold   lo vddd 0 sg13g2_buf_1

xcp vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib_cp vctrl cp
vvc vctrl 0 1.4
hsense nsense 0 vvc 1
rsense nsense 0 1k

.nodeset v(xcp.gon)={vdd} v(xcp.goff)={vdd-1.1}
.control
optran 1 1 1 10n 100u 0
noise v(nsense) vdda dec 4 1k 100meg
setplot const
let inoise = noise1.onoise_spectrum*noise1.onoise_spectrum
if length(inoise) <> 21
  echo "Error: blocks_noise_cp: the noise run did not give 21 points"
  quit 1
end
let k = 0
while k < 21
  let nk = inoise[k]
  if k < 10
    echo "noise_cp_0$&k = $&nk"
  else
    echo "noise_cp_$&k = $&nk"
  end
  let k = k + 1
end
.endc
