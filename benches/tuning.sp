* tuning bench
* ------------------------------------------------------------------------------------------
* tuning: ring frequency against itune, one point a run
* ------------------------------------------------------------------------------------------

* Schematic: the bias, the regulator, the band DAC, the V-to-I and the ring as
* top/fracn_top.sp connects them, the ring loaded by phmux's twelve phase buffers and vctrl by
* the loop filter. benches/measure runs this circuit three ways. With the ring by its DC
* stand-in it is the operating-point deck (the supply ramp) and the DC sweeps of
* benches/tuning_dc.sp. With the ring on transistors it is the running deck below, one
* transient a run, started from the DC sweep's point as .ic held through Newton.

* ---- supplies
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvddd vddd 0 {vddd}

* ---- bias and regulator, as top/fracn_top.sp
* The outputs that feed no block here sink into diode-connected kit devices.
xben en vddd vddd 0 sg13g2_buf_1
xbias vdda 0 vbg ib_ldo ibd ibv ib_cp ib_vwin phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u
xsink7 ib_presc ib_presc 0 0 sg13_hv_nmos w=2u l=2u
xsink8 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=2u
xsink9 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=2u l=2u
xsink10 ib_ob ib_ob 0 0 sg13_hv_nmos w=2u l=2u

* ---- sweep step
* vstep holds the coarse code in its integer part and the place in the band in its fraction f.
* The DC sweep climbs by a quarter band: the code changes at f = 1/8, and f = 3/8, 5/8 and 7/8
* are the measured points. A transient sits at its DC point's vstep.
* vmode 1 makes the boundary sweep: nine-bit code 16c + 15 at f = 1/8 and 3/8, 16c + 16 at
* f = 5/8 and 7/8, vctrl at vmid. In the carry transients vcaren lets vcpulse step the code
* from 16c + 15 to 16c + 16 at 8 ns, with vstep at f = 3/8.
vstep vstep 0 0.375
vmode mode 0 0
vcaren caren 0 0
vcpulse cpulse 0 pulse(0 1 8n 20p 20p 1 2)

* ---- Vctrl through 6 k (the loop filter's R1)
* Vctrl is a serpentine (0.9, 1.4, 1.9 V in even bands, back down in odd bands), so that no step
* of the one sweep moves both the code and Vctrl. A transient adds its offset in vctl.
bctl vctl_w 0 v = (1 - u(v(mode) - 0.5))*(1.4 + 0.5*max(-1, min(1, 4*(v(vstep) - floor(v(vstep)) - 0.625)))
+ *(1 - 2*(floor(v(vstep)) - 2*floor(v(vstep)/2)))) + u(v(mode) - 0.5)*v(vmid)
vctl vctl_s vctl_w 0
rctl vctl_s vctrl 6k

* the loop filter on vctrl, as in the loop
* In the carry transients rctl is 1 G, the idle pump's output, and vctrl rides on the filter.
xlpf vctrl 0 lpf

* codes
* Coarse bits are the binary digits of the integer part of vstep, and fine bits hold mid code
* (8). In the boundary sweep the coarse code steps up at f = 1/2 and fine goes from 15 to 0.
* Each bit reaches the DAC through 1 k and a kit buffer on VDDD.
* Every bit is a step function of the sources alone (floor and u), so no bit couples to a
* source node in Newton's matrix: with the coarse code and fine flag as nodes of their own,
* the transient operating point at band 23 failed (tt, -40 C).
bb8 b8s 0 v = {vddd}*(floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/16 + 1e-6)
+ - 2*floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/32 + 1e-6))
bb7 b7s 0 v = {vddd}*(floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/8 + 1e-6)
+ - 2*floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/16 + 1e-6))
bb6 b6s 0 v = {vddd}*(floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/4 + 1e-6)
+ - 2*floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/8 + 1e-6))
bb5 b5s 0 v = {vddd}*(floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/2 + 1e-6)
+ - 2*floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/4 + 1e-6))
bb4 b4s 0 v = {vddd}*(floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/1 + 1e-6)
+ - 2*floor((floor(v(vstep)) + u(v(mode) - 0.5)*u((v(vstep) - floor(v(vstep))) - 0.5) + u(v(caren) - 0.5)*u(v(cpulse) - 0.5))/2 + 1e-6))
bb3 b3s 0 v = {vddd}*max(1 - u(v(mode) - 0.5), u(v(mode) - 0.5)*(1 - u((v(vstep) - floor(v(vstep))) - 0.5))*(1 - u(v(caren) - 0.5)*u(v(cpulse) - 0.5)))
bb2 b2s 0 v = {vddd}*u(v(mode) - 0.5)*(1 - u((v(vstep) - floor(v(vstep))) - 0.5))*(1 - u(v(caren) - 0.5)*u(v(cpulse) - 0.5))
bb1 b1s 0 v = {vddd}*u(v(mode) - 0.5)*(1 - u((v(vstep) - floor(v(vstep))) - 0.5))*(1 - u(v(caren) - 0.5)*u(v(cpulse) - 0.5))
bb0 b0s 0 v = {vddd}*u(v(mode) - 0.5)*(1 - u((v(vstep) - floor(v(vstep))) - 0.5))*(1 - u(v(caren) - 0.5)*u(v(cpulse) - 0.5))
rb8 b8s b8a 1k
rb7 b7s b7a 1k
rb6 b6s b6a 1k
rb5 b5s b5a 1k
rb4 b4s b4a 1k
rb3 b3s b3a 1k
rb2 b2s b2a 1k
rb1 b1s b1a 1k
rb0 b0s b0a 1k
xbf8 b8 b8a vddd 0 sg13g2_buf_1
xbf7 b7 b7a vddd 0 sg13g2_buf_1
xbf6 b6 b6a vddd 0 sg13g2_buf_1
xbf5 b5 b5a vddd 0 sg13g2_buf_1
xbf4 b4 b4a vddd 0 sg13g2_buf_1
xbf3 b3 b3a vddd 0 sg13g2_buf_1
xbf2 b2 b2a vddd 0 sg13g2_buf_1
xbf1 b1 b1a vddd 0 sg13g2_buf_1
xbf0 b0 b0a vddd 0 sg13g2_buf_1

* ---- oscillator
* vim reads the ring's itune. benches/measure puts the ring's DC stand-in here for the
* operating-point deck and the DC sweeps.
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ibd itune banddac
xv2i vreg 0 vctrl vmid ibv itune v2i
vim itune itr 0
xring vreg 0 itr ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
* wires between blocks, as in top/fracn_top.sp (itune) and the route to phmux (5 fF a phase)
xwit itune 0 cparasitic c=10f
xw0p ph0_p 0 cparasitic c=5f
xw0n ph0_n 0 cparasitic c=5f
xw1p ph1_p 0 cparasitic c=5f
xw1n ph1_n 0 cparasitic c=5f
xw2p ph2_p 0 cparasitic c=5f
xw2n ph2_n 0 cparasitic c=5f
xw3p ph3_p 0 cparasitic c=5f
xw3n ph3_n 0 cparasitic c=5f

* the ring's load: phmux's twelve phase buffers and their bias, the real subcircuits of
* blocks/phmux.sp (its cascodes hide everything behind the buffers from the ring: phmux's own
* t_cin.sp). The phmux reference node is named phmux, the bias block's ib_phmux. Buffer
* outputs carry 10 fF of wire each.
xpmb vdda 0 phmux vtb vtbl vcas phmux_bias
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

.option method=trap itl1=40 itl2=20
.control
set noaskquit
* ------------------------------------------------ one transient from its DC point
* benches/measure sets kind (0 the f against itune run, 1 a carry run), the DC point (vb, mv,
* cv), the offset voff and rctl's value rc, the step tmx and stop tstp, the sweep's itune
* iguess, and for a carry its two codes' itune (ia, ib) and the six runs' points (ti, tf).
* point (benches/measure)

* the curve's f before and after a carry, at its two codes' itune (ia, ib) on the six runs' points
if kind = 1
  let fa = 0
  let fb = 0
  let q = 0
  while q < 6
    let la = 1
    let lb = 1
    let r = 0
    while r < 6
      if r <> q
        let la = la*(ia - ti[r])/(ti[q] - ti[r])
        let lb = lb*(ib - ti[r])/(ti[q] - ti[r])
      end
      let r = r + 1
    end
    let fa = fa + tf[q]*la
    let fb = fb + tf[q]*lb
    let q = q + 1
  end
  let tmx = 1/(40*fa)
end

alter vstep dc = $&vb
alter vmode dc = $&mv
alter vcaren dc = $&cv
alter vctl dc = $&voff
alter rctl resistance = $&rc

* held start
* Turn ngspice's transient operating point off (step size 0): the start is the .ic point held
* through Newton, and a held point that fails stops the run (benches/opstart.py).
optran 1 1 1 0 0 0
tran $&tmx $&tstp 0 $&tmx
* start (benches/measure)
let d0 = v(ph0_p) - v(ph0_n)

if kind = 0
* ---- f against itune
* A failed measure leaves the value set before it, so each starts from -1 and is checked.
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when d0=0 td=5n rise=1
  meas tran tm when d0=0 td=5n rise=4
  meas tran tb when d0=0 td=5n rise=7
  if ta < 0 or tm < 0 or tb < 0
    echo "Error: tuning: the transient gave no 7 rising edges after 5 ns"
    quit 1
  end
  let iav = -1
  meas tran iav avg i(vim) from=$&ta to=$&tb
  if iav < 0
    echo "Error: tuning: the transient gave no average itune"
    quit 1
  end

* the DC point's itune
* The running ring must average the itune of its DC point, to 0.5 %: the DC sweep holds the
* ring by its stand-in, and this ties the two.
  let ioff = abs(iav/iguess - 1)*100
  if ioff > 0.5
    echo "Error: tuning: the transient averages itune $&ioff % off the DC sweep's"
    quit 1
  end
  let tf = 6/(tb - ta)
  let tset = abs(3/(tb - tm) - 3/(tm - ta))/(6/(tb - ta))*100
  echo "run_f = $&tf"
  echo "run_itune = $&iav"
  echo "run_settle_pct = $&tset"
else
* ---- carry
* The run settles 5 ns, counts the ring's period up to the carry at 8 ns, and runs 17 ns on.
* The time error is the last counted edge's time against a ring that steps at 8 ns from the
* period before the carry to that period times the curve's frequency ratio of the two codes,
* so a positive error is a ring that lags. The ring's own drift in the window counts in it.
  let nn = length(d0)
  let sa = d0[1,nn-1] gt 0
  let sb = d0[0,nn-2] gt 0
  let tw = time[1,nn-1] gt 5e-9
  let nrise = mean(((sa - sb) gt 0.5)*tw)*(nn - 1)
  let npre = floor(3e-9*fa) - 1
  let npost = floor(nrise + 0.5) - 1
  let ta = -1
  let tp = -1
  let te = -1
  meas tran ta when d0=0 td=5n rise=1
  meas tran tp when d0=0 td=5n rise=$&npre
  meas tran te when d0=0 td=5n rise=$&npost
  if ta < 0 or tp < 0 or te < 0 or tp > 8e-9 or te < 20e-9
    echo "Error: tuning: the carry run gave no edges to count"
    quit 1
  end
  let fbef = (npre - 1)/(tp - ta)
  let faft = fbef*fb/fa
  let tideal = 8e-9 + ((npost - 1) - (8e-9 - ta)*fbef)/faft
  let cte = (te - tideal)*1e12
  echo "run_carry_error_ps = $&cte"
end
.endc
