* banddac_dc
* ------------------------------------------------------------------------------------------
* banddac_dc: band DAC transfer, linearity and reference filter
* ------------------------------------------------------------------------------------------

* ---- stand-ins
* VREG 2.2 V through 1 ohm (ldo)
vreg vreg_s 0 2.2
rvreg vreg_s vreg 1
vvddd vddd 0 {vddd}
* vmid 1.4 V through 20 k (ldo)
* Vctrl at vmid
vmids vmid_s 0 1.4
rmid vmid_s vmid 20k
rctl vmid vctrl 6k
* 20 uA references (bias)
iibd vreg_s ibd dc 20u ac 1
iibv vreg_s ibv 20u

* ---- code source
* Set code n as n + 0.5 V on vcode. Bit k is high when sin(pi*vcode/2^k) < 0, through 1 k
* into a kit buffer on VDDD.
vcode vcode 0 0.5
bb8 b8s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/256)))
bb7 b7s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/128)))
bb6 b6s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/64)))
bb5 b5s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/32)))
bb4 b4s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/16)))
bb3 b3s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/8)))
bb2 b2s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/4)))
bb1 b1s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/2)))
bb0 b0s 0 v = {vddd}*(0.5 - 0.5*tanh(1e4*sin(3.14159265358979*v(vcode)/1)))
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

* ---- DAC and its next stage
* ring and V-to-I, as in the loop
* output current read in vid
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ibd itd banddac
vid itd itune 0
xv2i vreg 0 vctrl vmid ibv itune v2i
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xwit itune 0 cparasitic c=10f

* Set the ring's outputs near their DC level (1.95-2.04 V over the range and corners) so that
* every operating point, even one after an alter, starts near the ring's DC point. A nodeset on
* its inner nodes too made the operating point at 100 uA fail.
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.option itl2=20
.control
set noaskquit

* ---- transfer over 512 codes
* INL and DNL, endpoint line
* DNL at coarse carries 16c+15 -> 16c+16
dc vcode 0.5 511.5 1
let id = i(vid)
let vit = v(itune)
setplot const
let n = 512
let i0 = dc1.id[0]
let i511 = dc1.id[511]
let lsb = (i511 - i0)/511
let inl = 0
let dnl = 0
let dnlc = 0
let mono = 1
let k = 0
while k < 512
  let e = abs((dc1.id[k] - i0)/lsb - k)
  if e > inl
    let inl = e
  end
  if k > 0
    let d = (dc1.id[k] - dc1.id[k-1])/lsb - 1
    if abs(d) > dnl
      let dnl = abs(d)
    end
    if k - 16*floor(k/16) = 0
      if abs(d) > dnlc
        let dnlc = abs(d)
      end
    end
    if dc1.id[k] <= dc1.id[k-1]
      let mono = 0
    end
  end
  let k = k + 1
end
let vmin = vecmin(dc1.vit)
let vmax = vecmax(dc1.vit)
let a0 = i0*1e6
let a1 = i511*1e6
let ln = lsb*1e9
echo "i_code0_ua = $&a0"
echo "i_code511_ua = $&a1"
echo "ilsb_na = $&ln"
echo "inl_max_lsb = $&inl"
echo "dnl_max_lsb = $&dnl"
echo "dnl_carry_max_lsb = $&dnlc"
echo "monotonic = $&mono"
echo "itune_v_min = $&vmin"
echo "itune_v_max = $&vmax"
wrdata banddac_dc.dat dc1.id
destroy dc1

let l21 = 0
let l23 = 0
let sv = 0
let fck = 0
let tau = 0

* ---- supply sensitivity
* mean LSB at VREG 2.1, 2.3 V
dc vcode 8.5 504.5 496 vreg 2.1 2.3 0.2
let iw = i(vid)
let const.l21 = (iw[1] - iw[0])/496*1e9
let const.l23 = (iw[3] - iw[2])/496*1e9
setplot const

* code 264 output against VREG, %/V
alter vcode dc = 264.5
dc vreg 2.1 2.3 0.2
let iv = i(vid)
let const.sv = (iv[1] - iv[0])/0.2/((iv[1] + iv[0])/2)*100
setplot const
echo "ilsb_vreg21_na = $&l21"
echo "ilsb_vreg23_na = $&l23"
echo "i_mid_vreg_pct_v = $&sv"

* ---- reference filter
* -3 dB from ib, code 264
* start-up wait, seven time constants
ac dec 20 1 10meg
let h = mag(i(vid))
let hc = h[0]*0.7071
meas ac fc when h=$&hc fall=1
let const.fck = fc*1e-3
let const.tau = 7/(2*3.14159265358979*fc)*1e6
setplot const
echo "filt_khz = $&fck"
echo "settle_us = $&tau"
.endc
