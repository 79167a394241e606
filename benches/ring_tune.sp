* ring_tune
* ------------------------------------------------------------------------------------------
* ring_tune: ring frequency, gain, supply sensitivity and phase spacing
* ------------------------------------------------------------------------------------------

* ---- stand-ins
* VREG 2.2 V through 1 ohm (ldo)
vreg vreg_s 0 2.2
rvreg vreg_s vreg 1
* itune source, 200 k output resistance
vit vit_s 0 2.2
iit vit_s itune dc 400u
rit vit_s itune 200k
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* ---- ring
* no kick, from operating point
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring

* route to phmux, 5 fF a phase
xw0p ph0_p 0 cparasitic c=5f
xw0n ph0_n 0 cparasitic c=5f
xw1p ph1_p 0 cparasitic c=5f
xw1n ph1_n 0 cparasitic c=5f
xw2p ph2_p 0 cparasitic c=5f
xw2n ph2_n 0 cparasitic c=5f
xw3p ph3_p 0 cparasitic c=5f
xw3n ph3_n 0 cparasitic c=5f

* ---- load
* Load each stage with its three phmux buffers and their bias. The buffers' cascodes hide the
* rest of phmux from the ring.
* bias reference, 20 uA (bias)
iib vdda phmux 20u
xpmb vdda 0 phmux vtb vtbl vcas phmux_bias

* twelve phase buffers
xbm0 vdda 0 ph0_p ph0_n vtb vcas m0_p m0_n phmux_phbuf
xbm4 vdda 0 ph0_n ph0_p vtb vcas m4_p m4_n phmux_phbuf
xbm1 vdda 0 ph1_p ph1_n vtb vcas m1_p m1_n phmux_phbuf
xbm5 vdda 0 ph1_n ph1_p vtb vcas m5_p m5_n phmux_phbuf
xbm2 vdda 0 ph2_p ph2_n vtb vcas m2_p m2_n phmux_phbuf
xbm6 vdda 0 ph2_n ph2_p vtb vcas m6_p m6_n phmux_phbuf
xbm3 vdda 0 ph3_p ph3_n vtb vcas m3_p m3_n phmux_phbuf
xbm7 vdda 0 ph3_n ph3_p vtb vcas m7_p m7_n phmux_phbuf
xba0 vdda 0 ph0_p ph0_n vtb vcas a0_p a0_n phmux_phbuf
xba1 vdda 0 ph1_p ph1_n vtb vcas a1_p a1_n phmux_phbuf
xba2 vdda 0 ph2_p ph2_n vtb vcas a2_p a2_n phmux_phbuf
xba3 vdda 0 ph3_p ph3_n vtb vcas a3_p a3_n phmux_phbuf

* buffer outputs, 10 fF of wire each
xwm0p m0_p 0 cparasitic c=10f
xwm0n m0_n 0 cparasitic c=10f
xwm1p m1_p 0 cparasitic c=10f
xwm1n m1_n 0 cparasitic c=10f
xwm2p m2_p 0 cparasitic c=10f
xwm2n m2_n 0 cparasitic c=10f
xwm3p m3_p 0 cparasitic c=10f
xwm3n m3_n 0 cparasitic c=10f
xwm4p m4_p 0 cparasitic c=10f
xwm4n m4_n 0 cparasitic c=10f
xwm5p m5_p 0 cparasitic c=10f
xwm5n m5_n 0 cparasitic c=10f
xwm6p m6_p 0 cparasitic c=10f
xwm6n m6_n 0 cparasitic c=10f
xwm7p m7_p 0 cparasitic c=10f
xwm7n m7_n 0 cparasitic c=10f
xwa0p a0_p 0 cparasitic c=10f
xwa0n a0_n 0 cparasitic c=10f
xwa1p a1_p 0 cparasitic c=10f
xwa1n a1_n 0 cparasitic c=10f
xwa2p a2_p 0 cparasitic c=10f
xwa2n a2_n 0 cparasitic c=10f
xwa3p a3_p 0 cparasitic c=10f
xwa3n a3_n 0 cparasitic c=10f

* Set the ring's outputs near their DC level (1.95-2.04 V over the range and corners) so that
* every operating point, even one after an alter, starts near the ring's DC point. A nodeset on
* its inner nodes too made the operating point at 100 uA fail.
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.option method=trap
.control
set noaskquit

* ---- frequency, swing and current against itune
* Wait 5 ns before measuring 8 periods: the npn's self-heating and the swing loop move f by
* about 0.5 % in the first 5 ns. The VREG pin current leaves out itune's own current.
compose ilist values 100u 150u 200u 250u 300u 350u 400u 450u 500u 550u 600u
let np = length(ilist)
let fl = vector(np)
let kdur = 5e12
let sw = vector(np)
let ir = vector(np)
let n = 0
while const.n < const.np
  let ii = const.ilist[const.n]
  alter iit dc = $&ii
* step T/50 of a high guess of f (10 GHz/mA)
* Run 10 periods of a low guess of f after the 5 ns (kdur 5 GHz/mA at first, then 0.8 times
* the last point's f/I) so that 8 whole periods always fit.
  let test = 1/(1e13*ii)
  let tmx = test/50
  let tstp = 5e-9 + 10/(const.kdur*ii)
  tran $&tmx $&tstp 0 $&tmx
  let d0 = v(ph0_p) - v(ph0_n)
  meas tran ta when d0=0 td=5n rise=1
  meas tran tb when d0=0 td=5n rise=9
  meas tran vhi max v(ph0_p) from=$&ta to=$&tb
  meas tran vlo min v(ph0_p) from=$&ta to=$&tb
  meas tran iv avg i(vreg) from=$&ta to=$&tb
  let const.fl[const.n] = 8/(tb - ta)
  let const.sw[const.n] = vhi - vlo
  let const.ir[const.n] = -iv
  let const.kdur = 0.8*const.fl[const.n]/const.ilist[const.n]
  destroy
  let const.n = const.n + 1
end

* per point
setplot const
let n = 0
while n < np
  let iu = ilist[n]*1e6
  let fg = fl[n]*1e-9
  let sm = sw[n]*1e3
  let im = ir[n]*1e3
  echo "itune_ua_$&n = $&iu"
  echo "f_ghz_$&n = $&fg"
  echo "swing_mv_$&n = $&sm"
  echo "iring_ma_$&n = $&im"
  let n = n + 1
end

* f against itune, model fit
wrdata ring_tune.dat ilist fl

* ---- 2.0 and 3.2 GHz
* itune at 2.0 and 3.2 GHz
* Kf over the segment holding 3.2 GHz
let i20 = 0
let i32 = 0
let kf = 0
let n = 0
while n < np - 1
  let fa = fl[n]
  let fb = fl[n+1]
  let ia = ilist[n]
  let ib = ilist[n+1]
  if fa <= 2.0e9
    if fb > 2.0e9
      let i20 = ia + (2.0e9 - fa)*(ib - ia)/(fb - fa)
    end
  end
  if fa <= 3.2e9
    if fb > 3.2e9
      let i32 = ia + (3.2e9 - fa)*(ib - ia)/(fb - fa)
      let kf = (fb - fa)/(ib - ia)*1e-12
      let sw32 = (sw[n] + (sw[n+1] - sw[n])*(3.2e9 - fa)/(fb - fa))*1e3
      let ir32 = (ir[n] + (ir[n+1] - ir[n])*(3.2e9 - fa)/(fb - fa))*1e3
    end
  end
  let n = n + 1
end
let i20u = i20*1e6
let i32u = i32*1e6
echo "kf_mhz_ua = $&kf"
echo "itune_2g0_ua = $&i20u"
echo "itune_3g2_ua = $&i32u"
echo "swing_3g2_mv = $&sw32"
echo "iring_3g2_ma = $&ir32"

* ---- phase spacing at 2.0 and 3.2 GHz
* eight crossings after 5 ns, T/200
* phase error: largest |t(phi k) - t(phi 0) - k T/8|
* step error: largest deviation of one phase step from T/8
compose targ values 2.0e9 3.2e9
let itarg = vector(2)
let itarg[0] = i20
let itarg[1] = i32
let k = 0
while const.k < 2
  let ii = const.itarg[const.k]
  alter iit dc = $&ii
  let test = 1/const.targ[const.k]
  let tmx = test/200
  let tstp = 5e-9 + 3*test
  tran $&tmx $&tstp 0 $&tmx
  let d0 = v(ph0_p) - v(ph0_n)
  let d1 = v(ph1_p) - v(ph1_n)
  let d2 = v(ph2_p) - v(ph2_n)
  let d3 = v(ph3_p) - v(ph3_n)
  meas tran r0a when d0=0 td=5n rise=1
  meas tran r0b when d0=0 td=5n rise=2
  let per = r0b - r0a
  let t0 = r0a
* phi 1..3 rise after phi 0; phi 4..7 are the falls of stages 0..3
  meas tran r1 when d1=0 td=$&t0 rise=1
  meas tran r2 when d2=0 td=$&t0 rise=1
  meas tran r3 when d3=0 td=$&t0 rise=1
  meas tran f0 when d0=0 td=$&t0 fall=1
  meas tran f1 when d1=0 td=$&t0 fall=1
  meas tran f2 when d2=0 td=$&t0 fall=1
  meas tran f3 when d3=0 td=$&t0 fall=1
  let tk = vector(8)
  let tk[0] = 0
  let tk[1] = r1 - t0
  let tk[2] = r2 - t0
  let tk[3] = r3 - t0
  let tk[4] = f0 - t0
  let tk[5] = f1 - t0
  let tk[6] = f2 - t0
  let tk[7] = f3 - t0
  let perr = 0
  let serr = 0
  let j = 0
  while j < 8
    let e = abs(tk[j] - j*per/8)
    if e > perr
      let perr = e
    end
    if j > 0
      let s = abs(tk[j] - tk[j-1] - per/8)
      if s > serr
        let serr = s
      end
    end
    let j = j + 1
  end
  let s = abs(per - tk[7] - per/8)
  if s > serr
    let serr = s
  end
  let pps = per*1e12
  let peps = perr*1e12
  let seps = serr*1e12
  if const.k = 0
    echo "period_ps_2g0 = $&pps"
    echo "phase_err_2g0_ps = $&peps"
    echo "step_err_2g0_ps = $&seps"
  else
    echo "period_ps_3g2 = $&pps"
    echo "phase_err_3g2_ps = $&peps"
    echo "step_err_3g2_ps = $&seps"
  end
  destroy
  let const.k = const.k + 1
end

* ---- supply sensitivity
* VREG 2.1 and 2.3 V
setplot const
compose vlist values 2.1 2.3
let fv = vector(2)
let sv = vector(2)
let k = 0
while const.k < 2
  let vv = const.vlist[const.k]
  alter vreg dc = $&vv
  let ii = const.i32
  alter iit dc = $&ii
  let test = 1/3.2e9
  let tmx = test/50
  let tstp = 5e-9 + 12*test
  tran $&tmx $&tstp 0 $&tmx
  let d0 = v(ph0_p) - v(ph0_n)
  meas tran ta when d0=0 td=5n rise=1
  meas tran tb when d0=0 td=5n rise=9
  meas tran vhi max v(ph0_p) from=$&ta to=$&tb
  meas tran vlo min v(ph0_p) from=$&ta to=$&tb
  let const.fv[const.k] = 8/(tb - ta)
  let const.sv[const.k] = vhi - vlo
  destroy
  let const.k = const.k + 1
end
setplot const
alter vreg dc = 2.2
let f21 = fv[0]*1e-9
let f23 = fv[1]*1e-9
let kvr = (fv[1] - fv[0])/0.2*1e-6
let s21 = sv[0]*1e3
let s23 = sv[1]*1e3
echo "f_vreg21_ghz = $&f21"
echo "f_vreg23_ghz = $&f23"
echo "kvreg_mhz_v = $&kvr"
echo "swing_vreg21_mv = $&s21"
echo "swing_vreg23_mv = $&s23"
.endc
