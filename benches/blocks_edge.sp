* ------------------------------------------------------------------------------------------
* blocks_edge: divider edge latency for each pointer value
* ------------------------------------------------------------------------------------------

* frequency, set by benches/blocks.py
* 0 runs 2.0 GHz and 1 runs 3.2 GHz, both dividing by C = 16.
.param fast=1
.param tstop={115n - 25n*fast}
.param tstep={10p - 3.75p*fast}
.csparam fast_v={fast}

* ------------------------------------------------------------------------------------------
* supplies and bias currents
* ------------------------------------------------------------------------------------------
* Ramp the supplies from zero and start with uic, because the kit's self-heating VBIC returns
* NaN in a Newton operating point of a deck this large.
vdda  vdda   0 pwl(0 0 2n {vdd})
vddd  vddd   0 pwl(0 0 2n {vddd})
vreg  vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
iibm  vdda ibm 20u
iibp  vdda ibp 20u
iibc  vdda ibc 20u
iibd  vdda ibd 20u
iibo  vdda ibo 20u

* ------------------------------------------------------------------------------------------
* oscillator
* ------------------------------------------------------------------------------------------
* Tune by a bench current through 200 k in place of the band DAC and V-to-I, because the DAC's
* reference filter cannot settle in a transient. 231 uA and 400 uA are 2.0 and 3.2 GHz at tt;
* the control section trims iadj at 25 and 35 ns to the target at the run's corner.
vit   vit_s 0 pwl(0 0 2n 2.2)
iit   vit_s itune pwl(0 0 2n {231u + 169u*fast})
iadj  vit_s itune dc 0
rit   vit_s itune 200k
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcwit itune 0 cparasitic c=10f

* ring to phmux route
xcr0p ph0_p 0 cparasitic c=5f
xcr0n ph0_n 0 cparasitic c=5f
xcr1p ph1_p 0 cparasitic c=5f
xcr1n ph1_n 0 cparasitic c=5f
xcr2p ph2_p 0 cparasitic c=5f
xcr2n ph2_n 0 cparasitic c=5f
xcr3p ph3_p 0 cparasitic c=5f
xcr3n ph3_n 0 cparasitic c=5f

* ------------------------------------------------------------------------------------------
* divider, wired as top/fracn_top.sp
* ------------------------------------------------------------------------------------------
xmux   vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ibm
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xcnt   vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ibc mc tc ps2 ps1 ps0 counters
xcps2    ps2    0 cparasitic c=10f
xcps1    ps1    0 cparasitic c=10f
xcps0    ps0    0 cparasitic c=10f
xdivc  vdda vddd 0 div_p div_n ibd divclk cml2cmos
xcpckp   pck_p  0 cparasitic c=10f
xcpckn   pck_n  0 cparasitic c=10f
xcdivp   div_p  0 cparasitic c=5f
xcdivn   div_n  0 cparasitic c=5f
xctcw    tc     0 cparasitic c=10f
xcmcw    mc     0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f

* output buffer and its 100 fF load
xob   vdda vddd 0 ck2_p ck2_n ibo clkout outbuf
cload clkout 0 100f

* detector input (a kit buffer)
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------------------
* codes
* ------------------------------------------------------------------------------------------
* C = 16 from tie cells through kit buffers, as the logic's bridges drive them.
xtiehi hi vddd 0 sg13g2_tiehi
xtielo lo vddd 0 sg13g2_tielo
xbc5 c5 lo vddd 0 sg13g2_buf_1
xbc4 c4 hi vddd 0 sg13g2_buf_1
xbc3 c3 lo vddd 0 sg13g2_buf_1
xbc2 c2 lo vddd 0 sg13g2_buf_1
xbc1 c1 lo vddd 0 sg13g2_buf_1
xbc0 c0 lo vddd 0 sg13g2_buf_1

* pointer counter
* P steps by one eighth at every DIVCLK edge, so that one run holds every P. A ripple counter
* of kit flops settles long before the counters' reload takes P into their shadow.
vrst  rsts 0 pwl(0 0 3n 0 3.1n {vddd})
rrst  rsts rstb 1k
xcnt0 q0 qn0 pfdin qn0 rstb vddd 0 sg13g2_dfrbp_1
xcnt1 q1 qn1 qn0   qn1 rstb vddd 0 sg13g2_dfrbp_1
xcnt2 q2 qn2 qn1   qn2 rstb vddd 0 sg13g2_dfrbp_1
xbp2  p2 q2 vddd 0 sg13g2_buf_1
xbp1  p1 q1 vddd 0 sg13g2_buf_1
xbp0  p0 q0 vddd 0 sg13g2_buf_1

* code line wires
xcwp2 p2 0 cparasitic c=10f
xcwp1 p1 0 cparasitic c=10f
xcwp0 p0 0 cparasitic c=10f
xcwc5 c5 0 cparasitic c=10f
xcwc4 c4 0 cparasitic c=10f
xcwc3 c3 0 cparasitic c=10f
xcwc2 c2 0 cparasitic c=10f
xcwc1 c1 0 cparasitic c=10f
xcwc0 c0 0 cparasitic c=10f

* ------------------------------------------------------------------------------------------
* transient at T/50
* ------------------------------------------------------------------------------------------
* Start the swing reference at -0.46 V, so that the 2 ns VREG ramp lifts it through its 2.4 pF
* to its settled 1.70 V. The ring then speeds up for some 20 ns. The nine edges are read from
* the run's last 45 ns (3.2 GHz) or 70 ns (2.0 GHz), after the trims have settled.
.option method=trap klu
.ic v(xring.xsw.vref)=-0.46
.tran {tstep} {tstop} 0 {tstep} uic
.save v(div_p) v(div_n) v(ph0_p) v(ph0_n) v(xmux.r0_p) v(xmux.r0_n) v(xmux.fk_p) v(xmux.fk_n)

.control
let fast = fast_v
let measured = 1

* ------------------------------------------------------------------------------------------
* frequency trims at 25 and 35 ns
* ------------------------------------------------------------------------------------------
* 7.1 MHz/uA: the ring's gain between 2.0 and 3.2 GHz at tt. A pause keeps its stop condition,
* so each one is deleted before the run resumes.
let target = 2.0e9 + 1.2e9*fast
let trim = 0
stop when time > 25n
run
let tfa = -1
let tfb = -1
meas tran tfa when v(ph0_p)=v(ph0_n) rise=1 td=20n
meas tran tfb when v(ph0_p)=v(ph0_n) rise=9 td=20n
if tfa < 0 | tfb < 0
  echo "Error: blocks_edge: the ring gave no 9 edges before the first trim"
  quit 1
end
let trim = trim + (target - 8/(tfb - tfa))/7.1e12
alter iadj dc = $&trim
delete all
stop when time > 35n
resume
let tfa = -1
let tfb = -1
meas tran tfa when v(ph0_p)=v(ph0_n) rise=1 td=30n
meas tran tfb when v(ph0_p)=v(ph0_n) rise=9 td=30n
if tfa < 0 | tfb < 0
  echo "Error: blocks_edge: the ring gave no 9 edges before the second trim"
  quit 1
end
let trim = trim + (target - 8/(tfb - tfa))/7.1e12
alter iadj dc = $&trim
delete all
resume

* ------------------------------------------------------------------------------------------
* the last nine divider edges and the ring period over them
* ------------------------------------------------------------------------------------------
* Preset every measure and test it before use, because a failed meas keeps its old value.
let efirst = -1
let elast = -1
meas tran efirst when v(div_p)=v(div_n) rise=1
meas tran elast when v(div_p)=v(div_n) rise=last
let tgap = elast - 4e-9
let tga = -1
let tgb = -1
meas tran tga when v(ph0_p)=v(ph0_n) rise=1 td=$&tgap
meas tran tgb when v(ph0_p)=v(ph0_n) rise=9 td=$&tgap
if efirst < 0 | elast < 0 | tga < 0 | tgb < 0
  let measured = 0
end
let edges = vector(9)*0
let lat = vector(9)*0

* The ring starts slow: take its period from the run's end. Eight divider periods hold seven
* steps of +T/8 and one wrap of -7T/8, so 128 T in all.
if measured
  let tguess = (tgb - tga)/8
  let tw = elast - 128*tguess - 4*tguess
  if tw < 40e-9
    echo "Error: blocks_edge: the nine edges start before the trims have settled"
    let measured = 0
  end
end
if measured
  let i = 0
  while i < 9
    let ei = -1
    meas tran ei when v(div_p)=v(div_n) rise=1 td=$&tw
    if ei < 0
      let measured = 0
      break
    end
    let edges[i] = ei
    let tw = ei + tguess/4
    let i = i + 1
  end
end
if measured
  if abs(edges[8] - elast) > tguess/4
    echo "Error: blocks_edge: the nine edges do not end at the last edge"
    let measured = 0
  end
end
if measured
  let span = floor((edges[8] - edges[0])/tguess) - 2
  let ta = -1
  let tb = -1
  let e0 = edges[0]
  meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=$&e0
  let rises = span + 1
  meas tran tb when v(ph0_p)=v(ph0_n) rise=$&rises td=$&e0
  if ta < 0 | tb < 0
    let measured = 0
  end
  let period = (tb - ta)/span
end

* ------------------------------------------------------------------------------------------
* latency of each edge from the phi0 edge that launched rung r0
* ------------------------------------------------------------------------------------------
if measured
  let i = 0
  while i < 9
    let tw = edges[i] - period - 300e-12
    let tr0 = -1
    meas tran tr0 when v(xmux.r0_p)=v(xmux.r0_n) rise=1 td=$&tw
    if tr0 < 0
      let measured = 0
      break
    end
    let tw = tr0 - period
    let tph = -1
    meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
    if tph < 0
      let measured = 0
      break
    end
    let lat[i] = edges[i] - tph
    let i = i + 1
  end
end

* ------------------------------------------------------------------------------------------
* pointer of each edge, and its delay less the ideal P*T/8
* ------------------------------------------------------------------------------------------
* The latencies sit near L0 + P*T/8 with errors of a few ps, so each edge's P is its latency's
* nearest eighth above the least one; consecutive edges must then step by one.
if measured
  let lmin = vecmin(lat)
  let pointer = vector(9)*0
  let total = vector(8)*0
  let count = vector(8)*0
  let faults = 0
  let i = 0
  while i < 9
    let pk = floor((lat[i] - lmin)/(period/8) + 0.5)
    let pointer[i] = pk
    if pk > 7
      let faults = faults + 1
    else
      let total[pk] = total[pk] + lat[i] - pk*period/8
      let count[pk] = count[pk] + 1
    end
    if i > 0
      let stepped = pointer[i] - pointer[i - 1] + 8
      if stepped - 8*floor(stepped/8) <> 1
        let faults = faults + 1
      end
    end
    let i = i + 1
  end
  if faults > 0 | vecmin(count) < 1
    echo "Error: blocks_edge: the pointer did not step by one at every edge ($&faults faults)"
    let measured = 0
  end
end
if measured
  let delay = total/count
  let fring = 1/period
  let k = 0
  while k < 8
    let dk = delay[k]
    if fast
      echo "edge_delay_3g2_0$&k = $&dk"
    else
      echo "edge_delay_2g0_0$&k = $&dk"
    end
    let k = k + 1
  end
  echo "ring frequency of the edge run: $&fring Hz, trim $&trim A"
end

* ------------------------------------------------------------------------------------------
* edge slope at the multiplexer's output (3.2 GHz)
* ------------------------------------------------------------------------------------------
if measured & fast
  let fkd = v(xmux.fk_p) - v(xmux.fk_n)
  let fks = deriv(fkd)
  let tw = edges[0]
  let slope = -1
  meas tran slope find fks when fkd=0 rise=1 td=$&tw
  if slope <= 0
    let measured = 0
  else
    echo "edge_slew = $&slope"
  end
end
if measured = 0
  echo "Error: blocks_edge: a divider or ring edge was not found"
end
.endc
