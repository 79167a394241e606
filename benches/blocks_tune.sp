* ------------------------------------------------------------------------------------------
* blocks_tune: band DAC, V-to-I and ring fit at one temperature
* ------------------------------------------------------------------------------------------
* The tuning bench's circuit and sweeps (benches/tuning.sp): ring, band DAC and V-to-I as in
* the loop, the ring loaded by phmux's twelve phase buffers. A DC sweep gives itune for every
* coarse band at three Vctrl values, six transients give f against itune. The deck's .temp is
* set by benches/blocks.py, which also sets the key suffix below.
*
* VREG, vmid and the 20 uA references are bench sources (stand-ins, named so), and vim reads
* the ring's itune. With blocks/ldo.sp and blocks/bias.sp in the deck no operating point is
* found once the ring is in it.

vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvddd vddd 0 {vddd}
* stand-ins: VREG 2.2 V through 1 ohm (ldo), vmid 1.4 V through 20 k (the ldo's divider),
* the 20 uA references (bias)
vreg vreg_s 0 2.2
rvreg vreg_s vreg 1
vmids vmid_s 0 1.4
rmid vmid_s vmid 20k
iibd vdda ibd 20u
iibv vdda ibv 20u
iibm vdda phmux 20u

* sweep step
* vstep holds the coarse code in its integer part and the place in the band in its fraction f.
* The DC sweep climbs by a quarter band. The code changes at f = 1/8, under the hold below,
* and f = 3/8, 5/8 and 7/8 are the measured points. Each transient sits at f = 5/8, where
* vctrl is 1.4 V plus the offset held by vctl.
vstep vstep 0 0.625

* Vctrl through 6 k (the loop filter's R1)
* Vctrl is a serpentine (0.9, 1.4, 1.9 V in even bands, back down in odd bands), so that no step
* of the one sweep moves both the code and Vctrl.
bctl vctl_w 0 v = 1.4 + 0.5*max(-1, min(1, 4*(v(vstep) - floor(v(vstep)) - 0.625)))
+ *(1 - 2*(floor(v(vstep)) - 2*floor(v(vstep)/2)))
vctl vctl_s vctl_w 0
rctl vctl_s vctrl 6k

* codes
* Coarse bits are the binary digits of the integer part of vstep, fine bits hold mid code (8).
* Each bit reaches the DAC through 1 k and a kit buffer on VDDD.
bb8 b8s 0 v = {vddd}*(floor(v(vstep)/16) - 2*floor(v(vstep)/32))
bb7 b7s 0 v = {vddd}*(floor(v(vstep)/8) - 2*floor(v(vstep)/16))
bb6 b6s 0 v = {vddd}*(floor(v(vstep)/4) - 2*floor(v(vstep)/8))
bb5 b5s 0 v = {vddd}*(floor(v(vstep)/2) - 2*floor(v(vstep)/4))
bb4 b4s 0 v = {vddd}*(floor(v(vstep)) - 2*floor(v(vstep)/2))
vb3 b3s 0 {vddd}
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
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

* the oscillator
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
* t_cin.sp). The phmux reference node is named phmux (its ib), which also lets benches/sim find
* blocks/phmux.sp. Buffer outputs carry 10 fF of wire each.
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

* hold
* Hold itr at 1.0 V and VREG at its source through 1e6 S at f = 1/8, the sweep step in which
* the code changes. A code change swings the DAC's level shifters and steering switches
* through volts in the first Newton iterations, and itune and VREG carry that swing into the
* ring, whose npn13G2 junctions and self-heating then do not recover within the iteration
* limit. With both held, the DAC settles alone and the ring then takes the new current as one
* small step. Both holds carry exactly zero current and conductance at every measured point.
bhold itr 0 i = 1e6*(1 - u(v(vstep) - floor(v(vstep)) - 0.25))*(v(itr) - 1.0)
bholdr vreg vreg_s i = 1e6*(1 - u(v(vstep) - floor(v(vstep)) - 0.25))*(v(vreg) - v(vreg_s))

* ring outputs near their DC level
* The outputs sit at 1.95-2.04 V over the range and the corners. A nodeset on the inner nodes
* too, at fixed values, made the operating point at 100 uA fail.
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.option method=trap itl1=40 itl2=20
.control
set noaskquit

* key suffix: the temperature
set tag = 27
set tagc = "27_c0"
set tagcc = "27_c"
* ------------------------------------------------ 1) DC: 32 bands x 3 Vctrl
* One sweep of 127 steps, four a band, the code change under the hold and then the three
* Vctrl values. It starts at band 0, 0.9 V, outside the hold, because a first operating point
* under the hold failed gmin stepping at -40 C. A nested sweep would restart each inner sweep
* from a junction initialisation, which needed gmin stepping at every band and failed at 125 C.
setplot const
let npoints = 0
dc vstep 0.375 31.875 0.25
let itn = i(vim)
let vmn = v(vmid)
let vcn = v(vctrl)
let code = (16*v(b8s) + 8*v(b7s) + 4*v(b6s) + 2*v(b5s) + v(b4s))/v(vddd)
setplot const
let npoints = length(dc1.itn)
if npoints <> 127
  echo "Error: blocks_tune: the DC sweep stopped before its end"
  quit 1
end
let ilo = vector(32)
let i14 = vector(32)
let ihi = vector(32)
let imd = vector(32)
let vmd = vector(32)
let bad = 0
let c = 0
while c < 32
  let odd = c - 2*floor(c/2)
  let slo = 4*c + 2*odd
  let smd = 4*c + 1
  let shi = 4*c + 2 - 2*odd
  let ilo[c] = dc1.itn[slo]
  let i14[c] = dc1.itn[smd]
  let ihi[c] = dc1.itn[shi]
  let vmd[c] = dc1.vmn[smd]
  if abs(dc1.vcn[slo] - 0.9) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.vcn[smd] - 1.4) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.vcn[shi] - 1.9) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.code[slo] - c) + abs(dc1.code[smd] - c) + abs(dc1.code[shi] - c) > 1e-6
    let bad = bad + 1
  end
  let c = c + 1
end
if bad > 0
  echo "Error: blocks_tune: $&bad DC points are not at the code or Vctrl they stand for"
  quit 1
end

* itune at vmid: the V-to-I is a line over the window
let c = 0
while c < 32
  let imd[c] = i14[c] + (ihi[c] - ilo[c])*(vmd[c] - 1.4)
  let c = c + 1
end

* ------------------------------------------------ 2) transients
* points: band, Vctrl (0 = vmid); the last two are set once the first four give a curve
compose tband values 0 8 23 31 0 0
compose tvc values 0.9 0 0 1.9 0.9 1.9
let tf = vector(6)
let ti = vector(6)
let tset = vector(6)
let kdur = 5e12
let p = 0
while p < 6
  if p = 4
* band nearest 3.2 GHz at vmid, on the cubic through the first four points
    let best = 1e12
    let bsel = 0
    let c = 0
    while c < 32
      let ii = imd[c]
      let fi = 0
      let q = 0
      while q < 4
        let lq = 1
        let r = 0
        while r < 4
          if r <> q
            let lq = lq*(ii - ti[r])/(ti[q] - ti[r])
          end
          let r = r + 1
        end
        let fi = fi + tf[q]*lq
        let q = q + 1
      end
      if abs(fi - 3.2e9) < best
        let best = abs(fi - 3.2e9)
        let bsel = c
      end
      let c = c + 1
    end
    let tband[4] = bsel
    let tband[5] = bsel
  end
  let bnd = tband[p]
  let vb = bnd + 0.625
  alter vstep dc = $&vb
  if tvc[p] = 0
    let vc = vmd[bnd]
    let iguess = imd[bnd]
  else
    let vc = tvc[p]
    if tvc[p] < 1.4
      let iguess = ilo[bnd]
    else
      let iguess = ihi[bnd]
    end
  end
  let voff = vc - 1.4
  alter vctl dc = $&voff

* step: T/50 of a generous guess of f (10 GHz/mA); length: 5 ns to settle, then 8 periods of a
* low guess of f (kdur: 5 GHz/mA at first, then 0.8x the last point's f/I)
  let test = 1/(1e13*iguess)
  let tmx = test/50
  let tstp = 5e-9 + 8/(kdur*iguess)
  tran $&tmx $&tstp 0 $&tmx
  let d0 = v(ph0_p) - v(ph0_n)

* measures
* A failed measure leaves the value set before it, so each starts from -1 and is checked.
  let ta = -1
  let tm = -1
  let tb = -1
  meas tran ta when d0=0 td=5n rise=1
  meas tran tm when d0=0 td=5n rise=4
  meas tran tb when d0=0 td=5n rise=7
  if ta < 0 or tm < 0 or tb < 0
    echo "Error: blocks_tune: transient $&p gave no 7 rising edges after 5 ns"
    quit 1
  end
  let iav = -1
  meas tran iav avg i(vim) from=$&ta to=$&tb
  if iav < 0
    echo "Error: blocks_tune: transient $&p gave no average itune"
    quit 1
  end

* operating point check
* The transient must average the itune of the sweep's point, to 0.5 %. An operating point that
* ngspice's last fallback (its transient op, a fixed span of coarse time steps) returns need
* not be settled, and the band DAC's 27 us reference filter would then start elsewhere.
  let ioff = abs(iav/iguess - 1)*100
  if ioff > 0.5
    echo "Error: blocks_tune: transient $&p averages itune $&ioff % off the DC sweep's"
    quit 1
  end
  let const.tf[const.p] = 6/(tb - ta)
  let const.ti[const.p] = iav
  let const.tset[const.p] = abs(3/(tb - tm) - 3/(tm - ta))/(6/(tb - ta))*100
  destroy
  setplot const
  let kdur = 0.8*tf[p]/ti[p]
  let p = p + 1
end


* ------------------------------------------------ 3) V-to-I slope about vmid (band 16)
let gmv = 0
alter vstep dc = 16.625
dc vctl -0.05 0.05 0.05
let igm = i(vim)
if length(igm) <> 3
  echo "Error: blocks_tune: the V-to-I sweep stopped before its end"
  quit 1
end
let const.gmv = (igm[2] - igm[0])/0.1
destroy
setplot const

* ------------------------------------------------ 4) ring fit f = a0 + a1*I + a2*I^2
* Least squares over the six transients, in mA and GHz so that the sums stay well scaled.
let u = ti*1e3
let y = tf*1e-9
let s0 = 6
let s1 = 6*mean(u)
let s2 = 6*mean(u*u)
let s3 = 6*mean(u*u*u)
let s4 = 6*mean(u*u*u*u)
let t0 = 6*mean(y)
let t1 = 6*mean(u*y)
let t2 = 6*mean(u*u*y)
let det = s0*(s2*s4 - s3*s3) - s1*(s1*s4 - s3*s2) + s2*(s1*s3 - s2*s2)
let c0 = (t0*(s2*s4 - s3*s3) - s1*(t1*s4 - s3*t2) + s2*(t1*s3 - s2*t2))/det
let c1 = (s0*(t1*s4 - s3*t2) - t0*(s1*s4 - s3*s2) + s2*(s1*t2 - t1*s2))/det
let c2 = (s0*(s2*t2 - t1*s3) - s1*(s1*t2 - t1*s2) + t0*(s1*s3 - s2*s2))/det
let a0 = c0*1e9
let a1 = c1*1e12
let a2 = c2*1e15
let resid = 100*vecmax(abs((c0 + c1*u + c2*u*u)/y - 1))

* ------------------------------------------------ 5) keys
* The DAC is linear: a coarse step is sixteen fine steps.
let lsb = (imd[31] - imd[0])/496
echo "ring_fit_a0_$tag = $&a0"
echo "ring_fit_a1_$tag = $&a1"
echo "ring_fit_a2_$tag = $&a2"
echo "dac_fine_lsb_$tag = $&lsb"
echo "v2i_gm_$tag = $&gmv"
* measured ranges: the transients' tune currents, and Vctrl's ends as bctl clamps them
let ilow = vecmin(ti)
let ihigh = vecmax(ti)
let vlow = 1.4 - 0.5
let vhigh = 1.4 + 0.5
echo "ring_fit_ilow_$tag = $&ilow"
echo "ring_fit_ihigh_$tag = $&ihigh"
echo "v2i_vlow_$tag = $&vlow"
echo "v2i_vhigh_$tag = $&vhigh"
let c = 0
while c < 32
  let ic = imd[c]
  if c < 10
    echo "dac_itune_$tagc$&c = $&ic"
  else
    echo "dac_itune_$tagcc$&c = $&ic"
  end
  let c = c + 1
end
echo "ring fit residual: $&resid % at most over the six transients"
let k = 0
while k < 6
  let fg = tf[k]*1e-9
  let iu = ti[k]*1e6
  echo "transient $&k: itune $&iu uA, f $&fg GHz"
  let k = k + 1
end
.endc
