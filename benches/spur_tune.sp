* spur_tune bench
* ------------------------------------------------------------------------------------------
* spur_tune: ring tune currents for 2.0 and 3.2 GHz at the corner
* ------------------------------------------------------------------------------------------

* The ring of benches/ring_tune.sp with its phmux loads, searched by secant steps from the tt
* currents to within 0.2% of each frequency, at the run's corner. About 1.3 CPU minutes at tt.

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

* ---- secant search
* Keep every variable in the const plot: each run's plot is destroyed after its measures.
* Run 5 ns and 10 periods, and take f over 8 periods after the 5 ns: self-heating and the swing
* loop move f by about 0.5% in the first 5 ns. Start from the tt currents; a corner moves
* them by some 20% at most, and the first step takes the tt gain of 7.1 MHz/uA.
compose targ values 2.0e9 3.2e9
compose iguess values 231u 400u
let itune = vector(2)
let found = 0
let k = 0
while const.k < 2
  let ft = const.targ[const.k]
  let ia = const.iguess[const.k]
  let fa = 0
  let ib = 0
  let fb = 0
  let n = 0
  let done = 0
  while const.n < 8
    alter iit dc = $&ia
    let tmx = 1/(60*ft)
    let tstp = 5e-9 + 10/(0.7*ft)
    tran $&tmx $&tstp 0 $&tmx
    let d0 = v(ph0_p) - v(ph0_n)
    let ta = -1
    let tb = -1
    meas tran ta when d0=0 td=5n rise=1
    meas tran tb when d0=0 td=5n rise=9
    if ta < 0 | tb < 0
      echo "Error: spur_tune: the ring gave no 9 edges at $&ia A"
      quit 1
    end
    let const.fa = 8/(tb - ta)
    destroy
    setplot const
    let fghz = fa*1e-9
    echo "spur_tune: $&ia A gives $&fghz GHz"
    if abs(fa/ft - 1) < 0.002
      let done = 1
      break
    end
    if const.n = 0
      let inext = ia + (ft - fa)/7.1e12
    else
      let inext = ia + (ft - fa)*(ia - ib)/(fa - fb)
    end
    let ib = ia
    let fb = fa
    let ia = inext
    let const.n = const.n + 1
  end
  if done = 0
    echo "Error: spur_tune: no current within 0.2% of $&ft Hz in eight runs"
    quit 1
  end
  let const.itune[const.k] = ia
  let const.n = 0
  let const.k = const.k + 1
end
setplot const
let i2 = itune[0]
let i3 = itune[1]
echo "itune_2g0 = $&i2"
echo "itune_3g2 = $&i3"
.endc
