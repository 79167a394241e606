* counters_random: the counted cycle of prescaler and counters over a fixed pseudo-random sequence of C
* in 13..40 (Python random, seed 20261220), C changing at every cycle.
* The ring phase phi0 reaches the prescaler through a stand-in of phmux's auxiliary buffer (npn CML
* pair of kit devices, rppd tail and loads, driven by pulse sources with finite edges behind 100 ohm). c<5:0> come from
* a stand-in of the logic: PWL levels behind 1 kohm into kit buffers, changed 5 VCO periods after
* each tc rising edge (after the reload that tc announces, long before the next one).
* tc drives a stand-in of phmux's tc input (a kit buffer input plus 10 fF of wire); pck drives a
* stand-in of phmux's TC retimer clock input (an npn emitter-follower pair) and 10 fF a side.
* The VCO rate is 4.6 GHz (the fastest ring code) at tt and fast, 3.2 GHz at slow (vdda 3.135 V).
* Both blocks are the real ones (blocks/presc.sp, blocks/counters.sp with its cml2cmos).
.param fck=4.6e9 tck={1/fck} tr={0.12/fck}
.csparam vddv={vdd}
.csparam vdddv={vddd}
* supplies ramp up from zero in 1 ns: the operating point is the unpowered state (an operating
* point of the powered TSPC flops and CML latches does not converge reliably)
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vddd})
vss vss 0 0
* stand-ins of the bias block's outputs ib_presc and ib_cnt: 20 uA each, plus a start-up charge
* of the mirror gates (about 2 pF in the prescaler, 0.6 pF in the converter), which 20 uA alone
* would take ~100 ns to charge; the checks start at 40 ns
iib1 vdda ibp pwl(0 0 1n 20u)
iib2 vdda ibc pwl(0 0 1n 20u)
ik1 vdda ibp pwl(0 0 1n 0 1.5n 300u 6.5n 300u 7n 0)
ik2 vdda ibc pwl(0 0 1n 0 1.5n 300u 2.5n 300u 3n 0)
* stand-in of phmux's auxiliary buffer of stage 0
vinp inp vdda pulse(-0.9 -0.3 0 {tr} {tr} {tck/2-tr} {tck})
vinn inn vdda pulse(-0.3 -0.9 0 {tr} {tr} {tck/2-tr} {tck})
rinp inp bp 100
rinn inn bn 100
xsd1 ck_n bp esd vss npn13G2 Nx=2
xsd2 ck_p bn esd vss npn13G2 Nx=2
xrsd1 vdda ck_p vss rppd w=1u l=3.6u
xrsd2 vdda ck_n vss rppd w=1u l=3.6u
xrsd esd vss vss rppd w=2u l=41.5u
xwck1 ck_p vss cparasitic c=10f
xwck2 ck_n vss cparasitic c=10f
xpre vdda vddd vss ck_p ck_n mc ibp pck_p pck_n presc
xcnt vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 vss vss vss ibc mc tc ps2 ps1 ps0 counters
* wires between the blocks (as top/fracn_top.sp)
xwp pck_p vss cparasitic c=10f
xwn pck_n vss cparasitic c=10f
xwtc tc vss cparasitic c=10f
xwmc mc vss cparasitic c=10f
xwps2 ps2 vss cparasitic c=10f
xwps1 ps1 vss cparasitic c=10f
xwps0 ps0 vss cparasitic c=10f
* stand-in of phmux's TC retimer clock input
xl1 vdda pck_p lp1 vss npn13G2 Nx=1
xl2 vdda pck_n ln1 vss npn13G2 Nx=1
xrl1 lp1 vss vss rppd w=1u l=47u
xrl2 ln1 vss vss rppd w=1u l=47u
* stand-in of phmux's tc input
xtcl tcl tc vddd vss sg13g2_buf_1
* stand-in of the logic's c register: PWL levels into kit buffers
vs5 s5 0 pwl(0 0)
vs4 s4 0 pwl(0 0)
vs3 s3 0 pwl(0 0)
vs2 s2 0 pwl(0 0)
vs1 s1 0 pwl(0 0)
vs0 s0 0 pwl(0 0)
rs5 s5 t5 1k
rs4 s4 t4 1k
rs3 s3 t3 1k
rs2 s2 t2 1k
rs1 s1 t1 1k
rs0 s0 t0 1k
xb5 c5 t5 vddd vss sg13g2_buf_1
xb4 c4 t4 vddd vss sg13g2_buf_1
xb3 c3 t3 vddd vss sg13g2_buf_1
xb2 c2 t2 vddd vss sg13g2_buf_1
xb1 c1 t1 vddd vss sg13g2_buf_1
xb0 c0 t0 vddd vss sg13g2_buf_1
.options method=trap
.control
* VCO frequency: 3.2 GHz at the slow corner (vdda 3.135 V; the architecture's modulus-loop case),
* 4.6 GHz (the fastest ring code) at tt and fast
if vddv < 3.2
  let f = 3.2e9
else
  let f = 4.6e9
end
let t = 1/f
let tstep = t/50
let trr = 0.12*t
let pw = t/2 - trr
alter @vinp[pulse] = [ -0.9 -0.3 0 $&trr $&trr $&pw $&t ]
alter @vinn[pulse] = [ -0.3 -0.9 0 $&trr $&trr $&pw $&t ]
* phase 1: C = 20 held, to find the tc rising edges
set l5 = 0
set l4 = $&vdddv
set l3 = 0
set l2 = $&vdddv
set l1 = 0
set l0 = 0
alter @vs5[pwl] = [ 0 $l5 ]
alter @vs4[pwl] = [ 0 $l4 ]
alter @vs3[pwl] = [ 0 $l3 ]
alter @vs2[pwl] = [ 0 $l2 ]
alter @vs1[pwl] = [ 0 $l1 ]
alter @vs0[pwl] = [ 0 $l0 ]
let tend = 40e-9 + 100*t
tran $&tstep $&tend
meas tran rfirst when v(tc)=0.6 rise=2 td=40n
let r0 = rfirst
set r0s = "$&r0"
destroy all
* phase 2: C takes the values of seq, one a cycle; c changes 5 VCO periods after each tc rise
compose seq values 32 15 30 16 22 25 30 22 20 31 24 32 13 32 18 30
let n = length(seq)
let s = $r0s
let cprev = 20
set p5 = ( 0 $l5 )
set p4 = ( 0 $l4 )
set p3 = ( 0 $l3 )
set p2 = ( 0 $l2 )
set p1 = ( 0 $l1 )
set p0 = ( 0 $l0 )
let k = 0
while k < n
  let tc0 = s + 5*t - 10e-12
  let tc1 = s + 5*t + 10e-12
  let o5 = (floor(cprev/32) - 2*floor(cprev/64))*vdddv
  let o4 = (floor(cprev/16) - 2*floor(cprev/32))*vdddv
  let o3 = (floor(cprev/8) - 2*floor(cprev/16))*vdddv
  let o2 = (floor(cprev/4) - 2*floor(cprev/8))*vdddv
  let o1 = (floor(cprev/2) - 2*floor(cprev/4))*vdddv
  let o0 = (cprev - 2*floor(cprev/2))*vdddv
  let cn = seq[k]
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
    let s = s + 20*t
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
let tend = s + seq[n-1]*t + 20*t
tran $&tstep $&tend
* check: the interval between tc rises k+2 and k+3 after 40 ns (k = 1..n) is seq[k-1] VCO periods
let errs = 0
let devmax = 0
let k = 1
while k < n + 1
  let ka = k + 2
  let kb = k + 3
  let ta = -1
  let tb = -1
  meas tran ta when v(tc)=0.6 rise=$&ka td=40n
  meas tran tb when v(tc)=0.6 rise=$&kb td=40n
  let cyc = (tb - ta)*f
  if ta < 0
    let cyc = 0
  end
  if tb < 0
    let cyc = 0
  end
  let dev = abs(cyc - seq[k-1])
  if dev > devmax
    let devmax = dev
  end
  if dev > 0.25
    let errs = errs + 1
    let want = seq[k-1]
    echo cycle_error at $&k expected $&want counted $&cyc
  end
  let k = k + 1
end
let cycles_checked = n
let f_ghz = f/1e9
let cycle_errors = errs
let cycle_dev_max = devmax
print f_ghz cycles_checked cycle_errors cycle_dev_max
.endc
