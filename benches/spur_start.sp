* spur_start bench
* ------------------------------------------------------------------------------------------
* spur_start: ring frequency from the step run's start
* ------------------------------------------------------------------------------------------

* The spur bench's tune correction (benches/measure start_tune) and --start-check by hand: the
* ring and loads of benches/spur_tune.sp, started as benches/spur_steps.sp starts, at one tune
* current. 0.6 to 1.3 CPU minutes a run (tt, fast). VREG, the tune current and the 20 uA
* reference are bench sources here as in spur_steps.sp (pending key spur-steps-references).

* run, set by benches/measure
.param fnom=2.0g
.param itn=400u
.param tstep={1/(50*fnom)}

* ---- supplies and tune current, ramped as in spur_steps
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vreg vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
vit vit_s 0 pwl(0 0 2n 2.2)
iit vit_s itune pwl(0 0 2n {itn})
rit vit_s itune 200k
xcwit itune 0 cparasitic c=10f

* ---- ring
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

* ---- transient at T/50, as spur_steps
.option method=trap klu
.ic v(xring.xsw.vref)=-0.46
.tran {tstep} 45n 0 {tstep} uic

.control
run

* ---- frequency over 16 periods from 35 ns
* Take it where the step run's judged edges begin.
let d0 = v(ph0_p) - v(ph0_n)
let ta = -1
let tb = -1
meas tran ta when d0=0 td=35n rise=1
meas tran tb when d0=0 td=35n rise=17
if ta < 0 | tb < 0
  echo "Error: spur_start: the ring gave no 17 edges after 35 ns"
  quit 1
end
let fstart_ghz = 16e-9/(tb - ta)
print fstart_ghz
.endc
