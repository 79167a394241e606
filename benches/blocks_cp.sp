* ------------------------------------------------------------------------------------------
* blocks_cp: pump currents against vctrl, icp code and bleed code
* ------------------------------------------------------------------------------------------
* The pump with its real bias and regulator (vmid). vctrl is held by a bench source behind
* 10 ohm, the ammeter: i(vvc) > 0 is current that the pump delivers into vctrl. Every control
* comes from a bench source through 200 ohm into a kit buffer on VDDD, as the logic's bridges
* drive them; up and dn take the detector's output cells (buf_2, inv_2).

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* ------------------------------------------------------------------------------------------
* bias and regulator
* ------------------------------------------------------------------------------------------
* Bias outputs that feed no block here sink into diode-connected kit devices.
xbias  vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xsink2  ib_dac   ib_dac   0 0 sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   0 0 sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  0 0 sg13_hv_nmos w=4u l=1u
xsink6  ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xsink7  ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   0 0 sg13_hv_nmos w=4u l=1u
xsink9  ib_cnt   ib_cnt   0 0 sg13_hv_nmos w=4u l=1u
xsink10 ib_ob    ib_ob    0 0 sg13_hv_nmos w=4u l=1u
xtiehi  hi vddd 0 sg13g2_tiehi
xtielo  lo vddd 0 sg13g2_tielo
xben    en hi vddd 0 sg13g2_buf_1
xldo    vdda 0 vbg ib_ldo en vreg vmid ldo

* ------------------------------------------------------------------------------------------
* schedule (ns)
* ------------------------------------------------------------------------------------------
*   20-870     UP on, icp 5, vctrl 0.5 to 2.3 V in 0.1 V steps of 30 ns from 300 ns
*   870-1540   DN on, icp 5, the same staircase from 970 ns
*   1540-5540  UP on, vctrl 1.4 V, icp 0 to 15, 250 ns each (the UP bias node settles)
*   5540-6140  UP and DN off, icp 5, bleed 0 to 3, 150 ns each
bvc  vcw 0 v = (time < 870n) ? 0.5 + 0.1*min(18, max(0, floor((time - 300n)/30n)))
+ : ((time < 1540n) ? 0.5 + 0.1*min(18, max(0, floor((time - 970n)/30n))) : 1.4)
vvc  vcs vcw 0
rvc  vctrl vcs 10
bup  sup 0 v = {vddd}*(((time >= 20n && time < 870n) || (time >= 1540n && time < 5540n)) ? 1 : 0)
bdn  sdn 0 v = {vddd}*((time >= 870n && time < 1540n) ? 1 : 0)
bic3 sic3 0 v = {vddd}*((time >= 1540n && time < 5540n) ? floor(floor((time - 1540n)/250n)/8) - 2*floor(floor((time - 1540n)/250n)/16) : 0)
bic2 sic2 0 v = {vddd}*((time >= 1540n && time < 5540n) ? floor(floor((time - 1540n)/250n)/4) - 2*floor(floor((time - 1540n)/250n)/8) : 1)
bic1 sic1 0 v = {vddd}*((time >= 1540n && time < 5540n) ? floor(floor((time - 1540n)/250n)/2) - 2*floor(floor((time - 1540n)/250n)/4) : 0)
bic0 sic0 0 v = {vddd}*((time >= 1540n && time < 5540n) ? floor((time - 1540n)/250n) - 2*floor(floor((time - 1540n)/250n)/2) : 1)
bbl1 sbl1 0 v = {vddd}*((time >= 5540n) ? floor(min(3, floor((time - 5540n)/150n))/2) : 0)
bbl0 sbl0 0 v = {vddd}*((time >= 5540n) ? min(3, floor((time - 5540n)/150n)) - 2*floor(min(3, floor((time - 5540n)/150n))/2) : 0)

rup  sup  tup  200
rdn  sdn  tdn  200
ric3 sic3 tic3 200
ric2 sic2 tic2 200
ric1 sic1 tic1 200
ric0 sic0 tic0 200
rbl1 sbl1 tbl1 200
rbl0 sbl0 tbl0 200
xuq  qu tup vddd 0 sg13g2_buf_1
xu1  up  qu vddd 0 sg13g2_buf_2
xu2  upb qu vddd 0 sg13g2_inv_2
xdq  qd tdn vddd 0 sg13g2_buf_1
xd1  dn  qd vddd 0 sg13g2_buf_2
xd2  dnb qd vddd 0 sg13g2_inv_2
xc3  icp3   tic3 vddd 0 sg13g2_buf_1
xc2  icp2   tic2 vddd 0 sg13g2_buf_1
xc1  icp1   tic1 vddd 0 sg13g2_buf_1
xc0  icp0   tic0 vddd 0 sg13g2_buf_1
xb1  bleed1 tbl1 vddd 0 sg13g2_buf_1
xb0  bleed0 tbl0 vddd 0 sg13g2_buf_1
xh   hold   lo   vddd 0 sg13g2_buf_1

xcp vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib_cp vctrl cp
xcvw vctrl 0 cparasitic c=20f

* The UP switch latch starts in its dump state, as the logic's hold leaves it; UP must then
* rise (at 20 ns) to switch it.
.ic v(xcp.gon)={vdd} v(xcp.goff)={vdd-1.1}
.option method=trap
.control
set noaskquit
optran 1 1 1 10n 100u 0
tran 0.5n 6140n 0 0.5n

* ------------------------------------------------------------------------------------------
* averages
* ------------------------------------------------------------------------------------------
* Preset every measure and test it, because a failed meas keeps its old value.
let bad = 0
let k = 0
while k < 19
  let ta = 300e-9 + 30e-9*k + 15e-9
  let tb = ta + 15e-9
  let iu = -1
  meas tran iu avg i(vvc) from=$&ta to=$&tb
  let ta = 970e-9 + 30e-9*k + 15e-9
  let tb = ta + 15e-9
  let id = 1
  meas tran id avg i(vvc) from=$&ta to=$&tb
  if iu <= 0 | id >= 0
    let bad = bad + 1
  end
  let idn = -id
  let vg = 0.5 + 0.1*k
  if k < 10
    echo "cp_vgrid_0$&k = $&vg"
    echo "cp_up_0$&k = $&iu"
    echo "cp_dn_0$&k = $&idn"
  else
    echo "cp_vgrid_$&k = $&vg"
    echo "cp_up_$&k = $&iu"
    echo "cp_dn_$&k = $&idn"
  end
  let k = k + 1
end
let k = 0
while k < 16
  let ta = 1540e-9 + 250e-9*k + 210e-9
  let tb = ta + 40e-9
  let iu = -1
  meas tran iu avg i(vvc) from=$&ta to=$&tb
  if iu <= 0
    let bad = bad + 1
  end
  if k < 10
    echo "cp_icp_0$&k = $&iu"
  else
    echo "cp_icp_$&k = $&iu"
  end
  let k = k + 1
end
let k = 0
while k < 4
  let ta = 5540e-9 + 150e-9*k + 110e-9
  let tb = ta + 40e-9
  let ib = 1
  meas tran ib avg i(vvc) from=$&ta to=$&tb
  let ibl = -ib
  echo "cp_bleed_0$&k = $&ibl"
  let k = k + 1
end
meas tran vmidv avg v(vmid) from=5e-6 to=6e-6
echo "vmid of the regulator in the pump run: $&vmidv V"
if bad > 0
  echo "Error: blocks_cp: $&bad pump currents have the wrong sign"
end
.endc
