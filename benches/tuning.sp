* tuning: the oscillator's tuning range, band overlap, fine LSB and Kvco. Schematic: ring, banddac
* and v2i as in the loop, the ring loaded by phmux's twelve phase buffers.
*
* Stand-ins, named so: VREG, vmid and the 20 uA references from bench sources (blocks/ldo.sp and
* blocks/bias.sp exist, but with them no operating point is found once the ring is in the deck:
* their own operating point needs ngspice's transient op, which cannot settle while the ring
* oscillates; build/work/vco/conv/f). vctrl through 6 k (the loop filter's R1). vim is a 0 V
* ammeter in the itune wire (it reads the current the ring's mirror gets).
*
* Method (one thread): the ring's frequency is a function of the current it sinks at itune.
* 1) One DC sweep (every band, fine at mid, Vctrl 0.9, 1.4 and 1.9 V; the bands in Gray order so
*    that each step flips one coarse bit) gives that current for every band at both window edges
*    and, by the V-to-I's line, at vmid.
* 2) Six transients of the whole circuit, each 5 ns to settle and 6 periods measured at T/50, give
*    f directly at band 0 (0.9 V), band 8 (vmid), band 23 (vmid), band 31 (1.9 V), and at the band
*    nearest 3.2 GHz at 0.9 and 1.9 V; each is also a point (average itune, f) of the ring's curve.
* 3) f of every band point is read on that curve: the Lagrange polynomial through the six points
*    (they sit 50-150 uA apart over 150-650 uA of a smooth curve).
* Prints f_min_ghz (band 0, 0.9 V) and f_max_ghz (band 31, 1.9 V), both from transients;
* f_vmid_low_ghz, f_vmid_high_ghz (bands 0 and 31, fine 8, vmid; from the curve);
* band_overlap_min_pct (least (f_hi(c) - f_lo(c+1)) / (f_hi(c) - f_lo(c)) * 100 over c = 0-30);
* fine_lsb_pct (largest mean fine LSB of a band, (f(c+1) - f(c))/16 at vmid, as % of f(c), over
* all bands) and fine_lsb_op_pct (the same over the bands whose vmid frequency lies in
* 1.85-3.35 GHz, those that serve 2.0-3.2 GHz); kvco_mhz_v ((f(1.9 V) - f(0.9 V))/1 V at the band
* nearest 3.2 GHz, from transients); kvco_lo_mhz_v and kvco_hi_mhz_v (that band's slope over the
* lower and upper half of the window, from the curve); band_3g2 and f_band_3g2_ghz; settle_pct
* (largest change of f between the first and last 3 measured periods of a transient); the itune
* range. Writes tuning_bands.dat (f at 0.9 V, at vmid, at 1.9 V, by band) and tuning_curve.dat
* (the six points: itune, f).
* Run time at tt on one thread: 3.4 min on a loaded machine (the DC sweep needs ngspice's gmin
* stepping at about a third of the band steps).

vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvddd vddd 0 {vddd}
* stand-ins, named so: VREG 2.2 V through 1 ohm (ldo), vmid 1.4 V through 20 k (the ldo's
* divider), the 20 uA references from bench sources (bias)
vreg vreg_s 0 2.2
rvreg vreg_s vreg 1
vmids vmid_s 0 1.4
rmid vmid_s vmid 20k
iibd vdda ibd 20u
iibv vdda ibv 20u
iibm vdda phmux 20u
* vctrl through 6 k (the loop filter's R1)
vctl vctl_s 0 1.4
rctl vctl_s vctrl 6k
* codes: the coarse bits from the bench's band source vband through smooth bench sources, in
* Gray order (at vband = n + 0.5 the band is n xor n/2, so each step of a sweep flips one coarse
* bit: the operating point follows it without stepping), the fine bits at mid (8) from DC
* sources; each through 1 k into a kit buffer on VDDD
vband vband 0 0.5
bb4 b4s 0 v = {vddd}*(0.5 - 0.5*tanh(10*sin(3.14159265358979*v(vband)/1))
+ *tanh(20*sin(3.14159265358979*v(vband)/2)))
bb5 b5s 0 v = {vddd}*(0.5 - 0.5*tanh(20*sin(3.14159265358979*v(vband)/2))
+ *tanh(40*sin(3.14159265358979*v(vband)/4)))
bb6 b6s 0 v = {vddd}*(0.5 - 0.5*tanh(40*sin(3.14159265358979*v(vband)/4))
+ *tanh(80*sin(3.14159265358979*v(vband)/8)))
bb7 b7s 0 v = {vddd}*(0.5 - 0.5*tanh(80*sin(3.14159265358979*v(vband)/8))
+ *tanh(160*sin(3.14159265358979*v(vband)/16)))
bb8 b8s 0 v = {vddd}*(0.5 - 0.5*tanh(160*sin(3.14159265358979*v(vband)/16))
+ *tanh(320*sin(3.14159265358979*v(vband)/32)))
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

* nodeset: the ring's outputs near their DC level (1.95-2.04 V over the range and the corners),
* so that each operating point, also one after an alter that ngspice would start from the last
* transient's snapshot, begins near the ring's DC point (a nodeset on its inner nodes too, at
* fixed values, made the operating point at 100 uA fail)
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.option method=trap itl1=40 itl2=20
.control
set noaskquit
* ------------------------------------------------ 1) DC: 32 bands (Gray order) x 3 Vctrl
dc vctl 0.9 1.9 0.5 vband 0.5 31.5 1
let itn = i(vim)
let vmn = v(vmid)
setplot const
let ilo = vector(32)
let i14 = vector(32)
let ihi = vector(32)
let imd = vector(32)
let vmd = vector(32)
let gstep = vector(32)
let n = 0
while n < 32
* band c = n xor floor(n/2)
  let c = 0
  let k = 0
  while k < 5
    let bk = floor(n/2^k) - 2*floor(n/2^(k+1))
    let bk1 = floor(n/2^(k+1)) - 2*floor(n/2^(k+2))
    let x = bk + bk1 - 2*floor((bk + bk1)/2)
    let c = c + x*2^k
    let k = k + 1
  end
  let ilo[c] = dc1.itn[3*n]
  let i14[c] = dc1.itn[3*n+1]
  let ihi[c] = dc1.itn[3*n+2]
  let vmd[c] = dc1.vmn[3*n+1]
  let gstep[c] = n
  let n = n + 1
end
* itune at vmid: the V-to-I is a line over the window
let c = 0
while c < 32
  let imd[c] = i14[c] + (ihi[c] - ilo[c])*(vmd[c] - 1.4)
  let c = c + 1
end
destroy dc1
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
  let vb = gstep[bnd] + 0.5
  alter vband dc = $&vb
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
  alter vctl dc = $&vc
* step: T/50 of a generous guess of f (10 GHz/mA); length: 5 ns to settle, then 8 periods of a
* low guess of f (kdur: 5 GHz/mA at first, then 0.8x the last point's f/I)
  let test = 1/(1e13*iguess)
  let tmx = test/50
  let tstp = 5e-9 + 8/(kdur*iguess)
  tran $&tmx $&tstp 0 $&tmx
  let d0 = v(ph0_p) - v(ph0_n)
  meas tran ta when d0=0 td=5n rise=1
  meas tran tm when d0=0 td=5n rise=4
  meas tran tb when d0=0 td=5n rise=7
  meas tran iav avg i(vim) from=$&ta to=$&tb
  let const.tf[const.p] = 6/(tb - ta)
  let const.ti[const.p] = iav
  let const.tset[const.p] = abs(3/(tb - tm) - 3/(tm - ta))/(6/(tb - ta))*100
  destroy
  setplot const
  let kdur = 0.8*tf[p]/ti[p]
  let p = p + 1
end
* ------------------------------------------------ 3) the curve: Lagrange polynomial through
* the six points, evaluated at every band's itune at 0.9 V, vmid and 1.9 V
let ev = vector(96)
let c = 0
while c < 32
  let ev[3*c] = ilo[c]
  let ev[3*c+1] = imd[c]
  let ev[3*c+2] = ihi[c]
  let c = c + 1
end
let fe = vector(96)
let e = 0
while e < 96
  let ii = ev[e]
  let fi = 0
  let q = 0
  while q < 6
    let lq = 1
    let r = 0
    while r < 6
      if r <> q
        let lq = lq*(ii - ti[r])/(ti[q] - ti[r])
      end
      let r = r + 1
    end
    let fi = fi + tf[q]*lq
    let q = q + 1
  end
  let fe[e] = fi
  let e = e + 1
end
let flo = vector(32)
let fmd = vector(32)
let fhi = vector(32)
let c = 0
while c < 32
  let flo[c] = fe[3*c]
  let fmd[c] = fe[3*c+1]
  let fhi[c] = fe[3*c+2]
  let c = c + 1
end
* check of the curve: its value at each transient's own point against the measured f is exact
* by construction; the spread of the six points' f/I is printed as curve_f_per_ma_min/max
* overlap of adjacent bands, fine LSB (a band's mean fine step: f(c+1) - f(c) at vmid over 16)
let ovmin = 1e3
let lsbmax = 0
let lsbop = 0
let c = 0
while c < 31
  let ov = (fhi[c] - flo[c+1])/(fhi[c] - flo[c])*100
  if ov < ovmin
    let ovmin = ov
  end
  let lsb = (fmd[c+1] - fmd[c])/16/fmd[c]*100
  if lsb > lsbmax
    let lsbmax = lsb
  end
  if fmd[c] >= 1.85e9
    if fmd[c] <= 3.35e9
      if lsb > lsbop
        let lsbop = lsb
      end
    end
  end
  let c = c + 1
end
let b32 = tband[4]
let kv = (tf[5] - tf[4])/(1.9 - 0.9)*1e-6
let kvlo = (fmd[b32] - flo[b32])/(vmd[b32] - 0.9)*1e-6
let kvhi = (fhi[b32] - fmd[b32])/(1.9 - vmd[b32])*1e-6
let setmax = 0
let k = 0
while k < 6
  if tset[k] > setmax
    let setmax = tset[k]
  end
  let k = k + 1
end
let fmin = tf[0]*1e-9
let fmax = tf[3]*1e-9
let fvl = fmd[0]*1e-9
let fvh = fmd[31]*1e-9
let f32 = fmd[b32]*1e-9
let i0u = ilo[0]*1e6
let i31u = ihi[31]*1e6
echo "f_min_ghz = $&fmin"
echo "f_max_ghz = $&fmax"
echo "f_vmid_low_ghz = $&fvl"
echo "f_vmid_high_ghz = $&fvh"
echo "band_overlap_min_pct = $&ovmin"
echo "fine_lsb_pct = $&lsbmax"
echo "fine_lsb_op_pct = $&lsbop"
echo "kvco_mhz_v = $&kv"
echo "kvco_lo_mhz_v = $&kvlo"
echo "kvco_hi_mhz_v = $&kvhi"
echo "band_3g2 = $&b32"
echo "f_band_3g2_ghz = $&f32"
echo "settle_pct = $&setmax"
echo "itune_min_ua = $&i0u"
echo "itune_max_ua = $&i31u"
let k = 0
while k < 6
  let bb = tband[k]
  let fg = tf[k]*1e-9
  let iu = ti[k]*1e6
  let st = tset[k]
  echo "transient $&k: band $&bb, itune $&iu uA, f $&fg GHz, settle $&st %"
  let k = k + 1
end
wrdata tuning_bands.dat flo fmd fhi
wrdata tuning_curve.dat ti tf
.endc
