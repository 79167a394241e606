* tuning_curve bench
* ------------------------------------------------------------------------------------------
* tuning_curve: the tuning bench's figures from its runs
* ------------------------------------------------------------------------------------------

* No circuit: benches/measure writes the DC sweeps' itune (ilo, imd, ihi at 0.9 V, vmid and
* 1.9 V, vmd, ib15 and ib16 at the coarse boundaries), the six runs' band, itune, f and settling
* (tband, ti, tf, tset) and the five carry runs' time errors (cte) as let lines, and every band's
* f is read on the Lagrange polynomial through the six runs' points.
vdummy dummy 0 0
rdummy dummy 0 1k

.control
set noaskquit
* runs (benches/measure)

* ------------------------------------------------ 1) the band of runs 4 and 5
* The band nearest 3.2 GHz at vmid, on the cubic through the first four runs, must be the one
* that benches/measure ran.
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
if abs(bsel - tband[4]) + abs(bsel - tband[5]) > 0.5
  echo "Error: tuning: runs 4 and 5 are not at the band nearest 3.2 GHz ($&bsel)"
  quit 1
end

* ------------------------------------------------ 2) the curve at every band
* Stop if two points share an itune (the band nearest 3.2 GHz on band 0 or 31), as the
* polynomial then has no value.
let q = 0
while q < 6
  let r = q + 1
  while r < 6
    if abs(ti[q] - ti[r]) < 1e-6
      echo "Error: tuning: runs $&q and $&r sit at the same itune"
      quit 1
    end
    let r = r + 1
  end
  let q = q + 1
end

* every point to read: 3 a band, then 2 a boundary
let ev = vector(158)
let c = 0
while c < 32
  let ev[3*c] = ilo[c]
  let ev[3*c+1] = imd[c]
  let ev[3*c+2] = ihi[c]
  let c = c + 1
end
let c = 0
while c < 31
  let ev[96+2*c] = ib15[c]
  let ev[97+2*c] = ib16[c]
  let c = c + 1
end
let fe = vector(158)
let e = 0
while e < 158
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

* ------------------------------------------------ 3) figures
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

* least frequency step across a coarse boundary, 16c + 15 to 16c + 16 at vmid
let bmin = 1e12
let bwhere = 0
let c = 0
while c < 31
  let step = fe[97+2*c] - fe[96+2*c]
  if step < bmin
    let bmin = step
    let bwhere = c
  end
  let c = c + 1
end

* worst carry
let ctworst = 0
let k = 0
while k < 5
  if abs(cte[k]) > abs(ctworst)
    let ctworst = cte[k]
  end
  let k = k + 1
end

let b32 = tband[4]
let kv = (tf[5] - tf[4])/(1.9 - 0.9)*1e-6
let kvlo = (fmd[b32] - flo[b32])/(vmd[b32] - 0.9)*1e-6
let kvhi = (fhi[b32] - fmd[b32])/(1.9 - vmd[b32])*1e-6
let setmax = vecmax(tset)
let fmin = tf[0]*1e-9
let fmax = tf[3]*1e-9
let fvl = fmd[0]*1e-9
let fvh = fmd[31]*1e-9
let f32 = fmd[b32]*1e-9
let i0u = ilo[0]*1e6
let i31u = ihi[31]*1e6
let bminm = bmin*1e-6
let bminu = (ib16[bwhere] - ib15[bwhere])*1e9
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
echo "coarse_step_min_mhz = $&bminm"
echo "coarse_step_min_at = $&bwhere"
echo "coarse_step_min_itune_na = $&bminu"
echo "carry_time_error_ps = $&ctworst"
let k = 0
while k < 6
  let bb = tband[k]
  let fg = tf[k]*1e-9
  let iu = ti[k]*1e6
  let st = tset[k]
  echo "run $&k: band $&bb, itune $&iu uA, f $&fg GHz, settle $&st %"
  let k = k + 1
end
wrdata tuning_bands.dat flo fmd fhi
wrdata tuning_curve.dat ti tf
.endc
