* v2i_gm
* ------------------------------------------------------------------------------------------
* v2i_gm: V-to-I output current, Gm and reference filter
* ------------------------------------------------------------------------------------------

* ---- stand-ins
* VREG 2.2 V through 1 ohm (ldo)
vreg vreg_s 0 2.2
rvreg vreg_s vreg 1
* vmid 1.4 V through 20 k (ldo divider)
vmids vmid_s 0 1.4
rmid vmid_s vmid 20k
* vctrl through R1, 6 k
vctl vctl_s 0 1.4
rctl vctl_s vctrl 6k
* ib 20 uA (bias)
iib vreg_s ib dc 20u ac 1

* ---- V-to-I and its next stage
* output current read in vim
* Add 300 uA for the band DAC at a middle band so that the ring sits where it runs in the loop.
xv2i vreg 0 vctrl vmid ib itune v2i
vim itune itr 0
idac vreg_s itr 300u
xring vreg 0 itr ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xwit itune 0 cparasitic c=10f

* Set the ring's outputs near their DC level (1.95-2.04 V over the range and corners) so that
* every operating point, even one after an alter, starts near the ring's DC point. A nodeset on
* its inner nodes too made the operating point at 100 uA fail.
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.control
set noaskquit

* ---- output and Gm over the window
* Sweep VREG 2.1, 2.2, 2.3 V inside Vctrl 0.8 .. 2.0 V in 50 mV steps, in one nested sweep
* from a fresh operating point, so that every step moves the sources little.
dc vreg 2.1 2.3 0.1 vctl 0.8 2.0 0.05
let io = i(vim)
let iv = -i(vmids)
setplot const
* VREG = 2.2 V at index 3k+1, Vctrl = 0.8 + 0.05*k
let i09 = dc1.io[3*2+1]
let i14 = dc1.io[3*12+1]
let i19 = dc1.io[3*22+1]
* Gm at vmid +- 50 mV
* local Gm over 0.9 .. 1.9 V
let gmid = (dc1.io[3*13+1] - dc1.io[3*11+1])/0.1
let gmean = (i19 - i09)/1.0
let gmn = 1
let gmx = 0
let dev = 0
let k = 2
while k < 22
  let g = (dc1.io[3*(k+1)+1] - dc1.io[3*k+1])/0.05
  if g < gmn
    let gmn = g
  end
  if g > gmx
    let gmx = g
  end
  let d = abs(g - gmean)/gmean*100
  if d > dev
    let dev = d
  end
  let k = k + 1
end

* monotonic from 0.8 to 2.0 V
let mono = 1
let k = 0
while k < 24
  if dc1.io[3*(k+1)+1] <= dc1.io[3*k+1]
    let mono = 0
  end
  let k = k + 1
end

* vmid current, Gm against VREG
let ivm = dc1.iv[3*12+1]*1e9
let g21 = (dc1.io[3*22] - dc1.io[3*2])*1e6
let g23 = (dc1.io[3*22+2] - dc1.io[3*2+2])*1e6

let a0 = i14*1e6
let alo = i09*1e6
let ahi = i19*1e6
let gm0 = gmid*1e6
let gm1 = gmn*1e6
let gm2 = gmx*1e6
echo "i0_ua = $&a0"
echo "iout_lo_ua = $&alo"
echo "iout_hi_ua = $&ahi"
echo "gm_ua_v = $&gm0"
echo "gm_min_ua_v = $&gm1"
echo "gm_max_ua_v = $&gm2"
echo "gm_dev_pct = $&dev"
echo "monotonic = $&mono"
echo "i_vmid_na = $&ivm"
echo "gm_vreg21_ua_v = $&g21"
echo "gm_vreg23_ua_v = $&g23"
destroy dc1

* ---- reference filter
* -3 dB from ib, VREG 2.2 V
let fck = 0
alter vreg dc = 2.2
alter vctl dc = 1.4
ac dec 20 1 10meg
let h = mag(i(vim))
let hc = h[0]*0.7071
meas ac fc when h=$&hc fall=1
let const.fck = fc*1e-3
setplot const
echo "filt_khz = $&fck"
.endc
