* ------------------------------------------------------------------------------------------
* blocks_noise_dac: itune noise of the band DAC with its reference and bias
* ------------------------------------------------------------------------------------------
* The band DAC at band 16, fine 8 (code 264), fed by the real bias. Its load is the ring's
* tune input device, a copy of the ring's diode xmd, through the ammeter vim; hsense reads
* vim's current as volts (1 V/A), so the output noise is the itune current noise. VREG comes
* from a bench source through 1 ohm and the V-to-I's share of itune (100 uA) from a bench
* current source: stand-ins, named so, that keep the regulator's and the V-to-I's noise,
* which are keys of their own, out of this one.

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vreg  vreg_s 0 2.2 ac 1
rvreg vreg_s vreg 1

* bias; outputs that feed no block here sink into diode-connected kit devices
xbias   vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xgvbg   0 vbg 0 0 sg13_hv_nmos w=16u l=2u ng=4
xsink1  ib_ldo   ib_ldo   0 0 sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   0 0 sg13_hv_nmos w=4u l=1u
xsink4  ib_cp    ib_cp    0 0 sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  0 0 sg13_hv_nmos w=4u l=1u
xsink6  ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xsink7  ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   0 0 sg13_hv_nmos w=4u l=1u
xsink9  ib_cnt   ib_cnt   0 0 sg13_hv_nmos w=4u l=1u
xsink10 ib_ob    ib_ob    0 0 sg13_hv_nmos w=4u l=1u

* code 264 from tie cells through kit buffers
xtiehi hi vddd 0 sg13g2_tiehi
xtielo lo vddd 0 sg13g2_tielo
xbf8 b8 hi vddd 0 sg13g2_buf_1
xbf7 b7 lo vddd 0 sg13g2_buf_1
xbf6 b6 lo vddd 0 sg13g2_buf_1
xbf5 b5 lo vddd 0 sg13g2_buf_1
xbf4 b4 lo vddd 0 sg13g2_buf_1
xbf3 b3 hi vddd 0 sg13g2_buf_1
xbf2 b2 lo vddd 0 sg13g2_buf_1
xbf1 b1 lo vddd 0 sg13g2_buf_1
xbf0 b0 lo vddd 0 sg13g2_buf_1

xdac  vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_dac itune banddac
iv2i  vreg_s itune 100u
xwit  itune 0 cparasitic c=10f
vim   itune itr 0
xload itr itr 0 0 sg13_hv_nmos w=40u l=1u ng=4
hsense nsense 0 vim 1
rsense nsense 0 1k

.control
optran 1 1 1 10n 100u 0
noise v(nsense) vreg dec 4 1k 100meg
setplot const
let inoise = noise1.onoise_spectrum*noise1.onoise_spectrum
if length(inoise) <> 21
  echo "Error: blocks_noise_dac: the noise run did not give 21 points"
  quit 1
end
let k = 0
while k < 21
  let nk = inoise[k]
  if k < 10
    echo "noise_dac_0$&k = $&nk"
  else
    echo "noise_dac_$&k = $&nk"
  end
  let k = k + 1
end
.endc
