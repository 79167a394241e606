* divider_count bench
* ------------------------------------------------------------------------------------------
* divider_count: prescaler and counters counting C at 3.2 GHz
* ------------------------------------------------------------------------------------------

* Prescaler and counters as top/fracn_top.sp wires them, on the bias block's own ib_presc and
* ib_cnt. benches/measure solves this deck's circuit through the supply ramp (its .control
* replaced by opstart's ramp) and runs it from those nodes, held.

.param fck=3.2e9 tck={1/fck} tedge=40p
.csparam vdddv={vddd}

* ---- supplies
* Power the clock path and the divider up from zero at t = 0 on pins of their own: the solve
* then holds the bias block at its point and the divider's latches unpowered, since their
* balanced DC states and the kit's self-heating npn13G2 stall it (Design failures, section 7).
* Ramp over 5 ns: over 1 ns the prescaler's npn13G2 stalled the step at fast, -40 C.
vdda  vdda  0 {vdd}
vddad vddad 0 pwl(0 0 5n {vdd})
vddd  vddd  0 pwl(0 0 5n {vddd})
vss   vss   0 0

* ---- bias
* ib_presc and ib_cnt feed the divider, ib_phmux the clock's stand-in; the other outputs sink
* into kit diodes
xbias   vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xsink1  ib_ldo   ib_ldo   vss vss sg13_hv_nmos w=4u l=1u
xsink2  ib_dac   ib_dac   vss vss sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   vss vss sg13_hv_nmos w=4u l=1u
xsink4  ib_cp    ib_cp    vss vss sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  vss vss sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   vss vss sg13_hv_nmos w=4u l=1u
xsink10 ib_ob    ib_ob    vss vss sg13_hv_nmos w=4u l=1u

* ---- ck0: stand-in of phmux's auxiliary phase buffer of stage 0
* its loads (rppd 2.33 k) on a pair steered by pulses with 40 ps edges; 150 uA tail mirrored
* from ib_phmux (two diode units, fifteen tail units): 0.35 V a side
vinp   inp vddad pulse(-0.9 -0.3 0 {tedge} {tedge} {tck/2-tedge} {tck})
vinn   inn vddad pulse(-0.3 -0.9 0 {tedge} {tedge} {tck/2-tedge} {tck})
xq1    ck0_n inp tb vss npn13G2 Nx=1
xq2    ck0_p inn tb vss npn13G2 Nx=1
xrl1   vddad ck0_n vss rppd w=1u l=8.81u
xrl2   vddad ck0_p vss rppd w=1u l=8.81u
xmtd   ib_phmux ib_phmux vss vss sg13_hv_nmos w=4u l=1u m=2
xmt    tb       ib_phmux vss vss sg13_hv_nmos w=4u l=1u m=15

* phmux's loads on ck0: its wire, the ladder clock follower and the dummy follower
* A follower's input holds whatever its output drives (t_cin), so their outputs stay bare.
xcw_p  ck0_p vss cparasitic c=5f
xcw_n  ck0_n vss cparasitic c=5f
xefc0  vddad vss ck0_p ck0_n c0_p c0_n phmux_ef lr=31.9u
xd0b   vddad vss ck0_p ck0_n d0b_p d0b_n phmux_efs lr=37.7u

* ---- divider, as top/fracn_top.sp
xpresc vddad vddd vss ck0_p ck0_n mc ib_presc pck_p pck_n presc
xcnt   vddad vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib_cnt mc tc ps2 ps1 ps0 counters
xcpckp pck_p vss cparasitic c=10f
xcpckn pck_n vss cparasitic c=10f
xctcw  tc    vss cparasitic c=10f
xcmcw  mc    vss cparasitic c=10f
xcps2  ps2   vss cparasitic c=10f
xcps1  ps1   vss cparasitic c=10f
xcps0  ps0   vss cparasitic c=10f

* ---- phmux's inputs on pck, tc and ps, its own cells as in blocks/phmux.sp
xefp   vddad vss pck_p pck_n pk_p pk_n phmux_ef lr=31.9u
xlstc  vddad vddd vss tc  tcl_p tcl_n phmux_ls lrl=6.54u lrs=1.5u wn=6u
xls0   vddad vddd vss ps0 pl0_p pl0_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls1   vddad vddd vss ps1 pl1_p pl1_n phmux_ls lrl=26.98u lrs=12u wn=4u
xls2   vddad vddd vss ps2 pl2_p pl2_n phmux_ls lrl=26.98u lrs=12u wn=4u

* ---- C and P
* the logic's register through kit buffers, as its bridges drive them; P held at 0
vs5 s5 0 pwl(0 0)
vs4 s4 0 pwl(0 {vddd})
vs3 s3 0 pwl(0 0)
vs2 s2 0 pwl(0 {vddd})
vs1 s1 0 pwl(0 {vddd})
vs0 s0 0 pwl(0 0)
xb5  c5 s5 vddd vss sg13g2_buf_1
xb4  c4 s4 vddd vss sg13g2_buf_1
xb3  c3 s3 vddd vss sg13g2_buf_1
xb2  c2 s2 vddd vss sg13g2_buf_1
xb1  c1 s1 vddd vss sg13g2_buf_1
xb0  c0 s0 vddd vss sg13g2_buf_1
xbp2 p2 vss vddd vss sg13g2_buf_1
xbp1 p1 vss vddd vss sg13g2_buf_1
xbp0 p0 vss vddd vss sg13g2_buf_1

.options method=trap

* ---- saved nodes
.save v(tc) v(mc) v(xcnt.ck) v(pck_p) v(pck_n) v(xpresc.rk_p) v(xpresc.rk_n) v(xpresc.mb) v(xpresc.vref)
.control
* held start: the transient fallback off, so a failed point stops the run
optran 1 1 1 0 0 0

* ---- phase 1: C = 22 held, the first tc rise after the start
* The prescaler leaves its balanced start within tens of ns: judge from 40 ns on.
let t = 1/3.2e9
let tstep = t/50
let tend = 40e-9 + 50*t
tran $&tstep $&tend
meas tran rfirst when v(tc)=0.6 rise=2 td=40n
let r0 = rfirst
set r0s = "$&r0"
destroy all

* ---- phase 2: C takes the values of seq, a new one each cycle
* the ratios in use: fallback 22 to 29, phase-switched 25 to 27 about N.F = 25.6
* Change C five ring periods after each tc rise, after the reload that tc announces.
compose seq values 22 23 24 25 26 27 28 29 25 27 26 25 27 27 26 25
let n = length(seq)
let s = $r0s
let cprev = 22
set p5 = ( 0 0 )
set p4 = ( 0 $&vdddv )
set p3 = ( 0 0 )
set p2 = ( 0 $&vdddv )
set p1 = ( 0 $&vdddv )
set p0 = ( 0 0 )
let k = 0
while k < n
  let tc0 = s + 5*t - 10e-12
  let tc1 = s + 5*t + 10e-12
  let cn = seq[k]
  let o5 = (floor(cprev/32) - 2*floor(cprev/64))*vdddv
  let o4 = (floor(cprev/16) - 2*floor(cprev/32))*vdddv
  let o3 = (floor(cprev/8) - 2*floor(cprev/16))*vdddv
  let o2 = (floor(cprev/4) - 2*floor(cprev/8))*vdddv
  let o1 = (floor(cprev/2) - 2*floor(cprev/4))*vdddv
  let o0 = (cprev - 2*floor(cprev/2))*vdddv
  let w5 = (floor(cn/32) - 2*floor(cn/64))*vdddv
  let w4 = (floor(cn/16) - 2*floor(cn/32))*vdddv
  let w3 = (floor(cn/8) - 2*floor(cn/16))*vdddv
  let w2 = (floor(cn/4) - 2*floor(cn/8))*vdddv
  let w1 = (floor(cn/2) - 2*floor(cn/4))*vdddv
  let w0 = (cn - 2*floor(cn/2))*vdddv
  set p5 = ( $p5 $&tc0 $&o5 $&tc1 $&w5 )
  set p4 = ( $p4 $&tc0 $&o4 $&tc1 $&w4 )
  set p3 = ( $p3 $&tc0 $&o3 $&tc1 $&w3 )
  set p2 = ( $p2 $&tc0 $&o2 $&tc1 $&w2 )
  set p1 = ( $p1 $&tc0 $&o1 $&tc1 $&w1 )
  set p0 = ( $p0 $&tc0 $&o0 $&tc1 $&w0 )
  if k = 0
    let s = s + 22*t
  else
    let s = s + seq[k-1]*t
  end
  let cprev = cn
  let k = k + 1
end
alter @vs5[pwl] = [ $p5 ]
alter @vs4[pwl] = [ $p4 ]
alter @vs3[pwl] = [ $p3 ]
alter @vs2[pwl] = [ $p2 ]
alter @vs1[pwl] = [ $p1 ]
alter @vs0[pwl] = [ $p0 ]
let tend = s + seq[n-1]*t + 40*t
tran $&tstep $&tend

* ---- counts
* The cycle between tc rises k+2 and k+3 after 40 ns takes seq[k-1] ring periods.
let errs = 0
let devmax = 0
let k = 1
while k < n + 1
  let ka = k + 2
  let kb = k + 3
  meas tran ta when v(tc)=0.6 rise=$&ka td=40n
  meas tran tb when v(tc)=0.6 rise=$&kb td=40n
  let cyc = (tb - ta)/t
  let dev = abs(cyc - seq[k-1])
  if dev > devmax
    let devmax = dev
  end
  if dev > 0.25
    let errs = errs + 1
    let want = seq[k-1]
    echo count_error at cycle $&k: C $&want, counted $&cyc
  end
  let k = k + 1
end
let count_cycles = n
let count_errors = errs
let count_dev_max = devmax
print count_cycles count_errors count_dev_max

* ---- modulus loop
* From a pck rise (pins) to mb crossing vref, and from there to the next rise of rk, the
* clock of the prescaler's retiming flop: mb_setup_ps, least of both mc edges over five
* swallows.
* Find the launching edges one hop back at a time, the ck rise within a pck period before the
* mc edge and the pck rise within one before that: each hop is shorter than a period, where
* the whole loop may not be, and a loop over a period then reads as a negative margin.
let vdp = v(pck_p) - v(pck_n)
let vrk = v(xpresc.rk_p) - v(xpresc.rk_n)
let vmb = v(xpresc.mb) - v(xpresc.vref)
let vhalf = vdddv/2
let loopmax = 0
let marginmin = 1
let convmax = 0
let risemax = 0
let fallmax = 0
let switchmax = 0
let j = 2
while j < 7
  meas tran tm when v(mc)=$&vhalf rise=$&j td=40n
  meas tran tm2 when v(mc)=$&vhalf fall=$&j td=40n
  let tdq1 = tm - 2*t + 1e-12
  let tdq2 = tm2 - 2*t + 1e-12
  meas tran tq1 when v(xcnt.ck)=$&vhalf rise=1 td=$&tdq1
  meas tran tq2 when v(xcnt.ck)=$&vhalf rise=1 td=$&tdq2
  let td1 = tq1 - 2*t + 1e-12
  let td2 = tq2 - 2*t + 1e-12
  meas tran tp when vdp=0 rise=1 td=$&td1
  meas tran tp2 when vdp=0 rise=1 td=$&td2
  meas tran tb1 when vmb=0 fall=1 td=$&tm
  meas tran tb2 when vmb=0 rise=1 td=$&tm2
  let tdk1 = tp + t
  let tdk2 = tp2 + t
  meas tran tk when vrk=0 rise=1 td=$&tdk1
  meas tran tk2 when vrk=0 rise=1 td=$&tdk2
  let b1 = tb1 - tp
  let b2 = tb2 - tp2
  if tq1 - tp > convmax
    let convmax = tq1 - tp
  end
  if tq2 - tp2 > convmax
    let convmax = tq2 - tp2
  end
  if tm - tq1 > risemax
    let risemax = tm - tq1
  end
  if tm2 - tq2 > fallmax
    let fallmax = tm2 - tq2
  end
  if tb1 - tm > switchmax
    let switchmax = tb1 - tm
  end
  if tb2 - tm2 > switchmax
    let switchmax = tb2 - tm2
  end
  if b1 > loopmax
    let loopmax = b1
  end
  if b2 > loopmax
    let loopmax = b2
  end
  if tk - tb1 < marginmin
    let marginmin = tk - tb1
  end
  if tk2 - tb2 < marginmin
    let marginmin = tk2 - tb2
  end
  let j = j + 1
end
let mod_loop_ps = loopmax*1e12
let mb_setup_ps = marginmin*1e12
print mod_loop_ps mb_setup_ps

* the loop's parts, worst of the five swallows: pck to the counters' ck, ck to mc rising and
* falling, mc to mb crossing vref
let conv_ps = convmax*1e12
let mc_rise_ps = risemax*1e12
let mc_fall_ps = fallmax*1e12
let switch_ps = switchmax*1e12
print conv_ps mc_rise_ps mc_fall_ps switch_ps
.endc
