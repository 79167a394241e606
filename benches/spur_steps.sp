* spur_steps bench
* ------------------------------------------------------------------------------------------
* spur_steps: divider pointer steps on transistors
* ------------------------------------------------------------------------------------------

* frequency, set by benches/measure
* 0 runs 2.0 GHz with Nr = 16, and 1 runs 3.2 GHz with Nr = 26.
.param fast=1
.param nr={16 + 10*fast}
.param tstop=900n
.csparam nr_v={nr}

* ---- supplies and bias currents
* Ramp the supplies from zero and start with uic, because the kit's self-heating VBIC returns
* NaN in a Newton operating point of a deck this large.
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vreg vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
iibm vdda ibm 20u
iibp vdda ibp 20u
iibc vdda ibc 20u
iibd vdda ibd 20u
iibo vdda ibo 20u

* ---- oscillator
* Tune by a bench current through 200 k in place of the band DAC and V-to-I, because the DAC's
* 23 us reference filter cannot settle in a transient. 231 uA and 400 uA are 2.0 and 3.2 GHz
* at tt (ring_tune).
vit vit_s 0 pwl(0 0 2n 2.2)
iit vit_s itune pwl(0 0 2n {231u + 169u*fast})
rit vit_s itune 200k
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

* ---- divider, wired as top/fracn_top.sp
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ibm
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ibc mc tc ps2 ps1 ps0 counters
xcps2 ps2 0 cparasitic c=10f
xcps1 ps1 0 cparasitic c=10f
xcps0 ps0 0 cparasitic c=10f
xdivc vdda vddd 0 div_p div_n ibd divclk cml2cmos
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f

* output buffer and its 100 fF load
xob vdda vddd 0 ck2_p ck2_n ibo clkout outbuf
cload clkout 0 100f

* PFD input stand-in (a kit buffer)
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* ---- sequencer
* Give d_cosim an output delay above the 6.25 ps step. With less, an output that Icarus makes
* inside a step makes d_cosim cut the step back, ngspice can land before Icarus's time, and
* Icarus stops with "time reversal". The sequencer's 490 ps, this 10 ps, the bridge and the kit
* buffer make the logic's 0.5 ns.
vfs fss 0 {fast*vddd}
aadc [fss divclk] [fsd dck] seq_adc
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
aseq [fsd dck] [dnd mkd p2d p1d p0d c5d c4d c3d c2d c1d c0d] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["steps_seq.vvp"] delay=10p
adac [dnd mkd p2d p1d p0d c5d c4d c3d c2d c1d c0d] [done mark p2a p1a p0a c5a c4a c3a c2a c1a c0a] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p)
xbp2 p2 p2a vddd 0 sg13g2_buf_1
xbp1 p1 p1a vddd 0 sg13g2_buf_1
xbp0 p0 p0a vddd 0 sg13g2_buf_1
xbc5 c5 c5a vddd 0 sg13g2_buf_1
xbc4 c4 c4a vddd 0 sg13g2_buf_1
xbc3 c3 c3a vddd 0 sg13g2_buf_1
xbc2 c2 c2a vddd 0 sg13g2_buf_1
xbc1 c1 c1a vddd 0 sg13g2_buf_1
xbc0 c0 c0a vddd 0 sg13g2_buf_1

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

* ---- transient at T/50 of 3.2 GHz
* Start the swing reference at -0.46 V, so that the 2 ns VREG ramp lifts it through its 2.4 pF
* to its settled 1.70 V (its own time constant is near 1 us). Stop once done rises, because the
* ring's frequency at a corner sets when the last edge comes. KLU runs this deck a quarter
* faster than the default solver, and the deck has no .noise for KLU to break.
.option method=trap klu
.ic v(xring.xsw.vref)=-0.46
.tran 6.25p {tstop} 0 6.25p uic
.save v(div_p) v(div_n) v(ph0_p) v(ph0_n) v(mark) v(done) v(xm.r0_p) v(xm.r0_n)
.save v(xm.r2_p) v(xm.r2_n) v(xm.q0_p) v(xm.q0_n) v(xm.q1_p) v(xm.q1_n) v(xm.q2_p) v(xm.q2_n)

.control
stop when v(done) > 0.6
run

* ---- pointer sequence x[0..64]
* Keep negative numbers out of compose, which reads "1 -1" as 1 - 1.
compose xs values 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7
+ 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 0

* Preset every measure to -1 and test it before use, because a failed meas keeps its old value.
let nr = nr_v
let measured = 1
if length(xs) <> 65
  let measured = 0
end
let edges = vector(65)*0
let periods = vector(65)*0
let lat = vector(65)*0

* ---- first edge and a first ring period
let tmk = -1
meas tran tmk when v(mark)=0.6 rise=1
if tmk < 0
  let measured = 0
end
if measured
  let e0 = -1
  meas tran e0 when v(div_p)=v(div_n) rise=1 td=$&tmk
  if e0 < 0
    let measured = 0
  end
end
if measured
  let tra = -1
  let trb = -1
  meas tran tra when v(ph0_p)=v(ph0_n) rise=1 td=$&e0
  meas tran trb when v(ph0_p)=v(ph0_n) rise=401 td=$&e0
  if tra < 0 | trb < 0
    let measured = 0
  end
end

* ---- divider edges, and the ring period over the Nr cycles after each
* Look for each edge from a quarter period after the last one, so that an extra edge shows as a
* period short by over T/2, as a missing one shows as one long by over T/2. Take T over each
* divider period itself, because the swing reference still settles (1 us) and moves the ring's
* period by some 0.2% over the run.
if measured
  let tfirst = (trb - tra)/400
  let span = nr + 1
  let edges[0] = e0
  let i = 0
  while i < 65
    if i > 0
      let tw = edges[i - 1]
      let ta = -1
      let tb = -1
      meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
      meas tran tb when v(ph0_p)=v(ph0_n) rise=$&span td=$&tw
      if ta < 0 | tb < 0
        let measured = 0
        break
      end
      let periods[i] = (tb - ta)/nr

      let tw = edges[i - 1] + tfirst/4
      let ei = -1
      meas tran ei when v(div_p)=v(div_n) rise=1 td=$&tw
      if ei < 0
        let measured = 0
        break
      end
      let edges[i] = ei
    end

    * latency from the phi0 edge that launched rung r0
    let tw = edges[i] - tfirst - 300e-12
    let tr0 = -1
    meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
    if tr0 < 0
      let measured = 0
      break
    end
    let tw = tr0 - tfirst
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

* ---- ring period over the 64 periods, and its drift
if measured
  let cycles = 64*nr
  let late = cycles - 399
  let last = cycles + 1
  let trc = -1
  let trd = -1
  meas tran trc when v(ph0_p)=v(ph0_n) rise=$&late td=$&e0
  meas tran trd when v(ph0_p)=v(ph0_n) rise=$&last td=$&e0
  if trc < 0 | trd < 0
    let measured = 0
  end
end

* ---- period errors
if measured
  let tper = (trd - tra)/cycles
  let step_errors = 0
  let edge_faults = 0
  let errmax = 0
  let i = 1
  while i < 65
    let wrap = xs[i] - xs[i - 1] + 11
    let step = wrap - 8*floor(wrap/8) - 3
    let err = (edges[i] - edges[i - 1]) - (nr + step/8)*periods[i]
    let from = xs[i - 1]
    let to = xs[i]
    let error_ps = err*1e12
    echo transition $&i from $&from to $&to step $&step error $&error_ps ps
    if abs(err) > periods[i]/16
      let step_errors = step_errors + 1
    end
    if abs(err) > periods[i]/2
      let edge_faults = edge_faults + 1
    end
    if abs(err) > errmax
      let errmax = abs(err)
    end
    let i = i + 1
  end
  let step_err_max_ps = errmax*1e12
  let fring_ghz = 1e-9/tper
  let ring_drift_ppm = ((trd - trc)/400 - tfirst)/tper*1e6
  print step_errors edge_faults step_err_max_ps fring_ghz ring_drift_ppm

  * edge delay of each phase P, less that of P = 0
  let total = vector(8)*0
  let count = vector(8)*0
  let i = 0
  while i < 65
    let k = xs[i]
    let total[k] = total[k] + lat[i]
    let count[k] = count[k] + 1
    let i = i + 1
  end
  let mlat = total/count
  let d = (mlat - mlat[0])*1e12
  let edge_delay_p0_ps = d[0]
  let edge_delay_p1_ps = d[1]
  let edge_delay_p2_ps = d[2]
  let edge_delay_p3_ps = d[3]
  let edge_delay_p4_ps = d[4]
  let edge_delay_p5_ps = d[5]
  let edge_delay_p6_ps = d[6]
  let edge_delay_p7_ps = d[7]
  let edge_latency_p0_ps = mlat[0]*1e12
  print edge_delay_p0_ps edge_delay_p1_ps edge_delay_p2_ps edge_delay_p3_ps
  print edge_delay_p4_ps edge_delay_p5_ps edge_delay_p6_ps edge_delay_p7_ps edge_latency_p0_ps
end

* ---- select margin
* Time a select bit's move from r2's fall after the edge before, to its first 0.1 V of the
* 0.7 V differential swing. Every bit that changes must move before the next edge.
if measured
  let dq0 = v(xm.q0_p) - v(xm.q0_n)
  let dq1 = v(xm.q1_p) - v(xm.q1_n)
  let dq2 = v(xm.q2_p) - v(xm.q2_n)
  let margin = 1
  let moves = 0
  let i = 1
  while i < 65
    let from = xs[i - 1]
    let to = xs[i]
    let tw = edges[i - 1]
    let tr2 = -1
    meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tw
    if tr2 < 0
      let measured = 0
      break
    end
    let k = 0
    while k < 3
      let weight = 2^k
      let bit_from = floor(from/weight) - 2*floor(from/(2*weight))
      let bit_to = floor(to/weight) - 2*floor(to/(2*weight))
      if bit_from <> bit_to
        let tmove = -1
        if k = 0 & bit_to = 1
          meas tran tmove when dq0=-0.25 rise=1 td=$&tw
        end
        if k = 0 & bit_to = 0
          meas tran tmove when dq0=0.25 fall=1 td=$&tw
        end
        if k = 1 & bit_to = 1
          meas tran tmove when dq1=-0.25 rise=1 td=$&tw
        end
        if k = 1 & bit_to = 0
          meas tran tmove when dq1=0.25 fall=1 td=$&tw
        end
        if k = 2 & bit_to = 1
          meas tran tmove when dq2=-0.25 rise=1 td=$&tw
        end
        if k = 2 & bit_to = 0
          meas tran tmove when dq2=0.25 fall=1 td=$&tw
        end
        if tmove < 0 | tmove > edges[i]
          let measured = 0
          break
        end
        let moves = moves + 1
        if tmove - tr2 < margin
          let margin = tmove - tr2
        end
      end
      let k = k + 1
    end
    if measured = 0
      break
    end
    let i = i + 1
  end
  if moves < 1
    let measured = 0
  end
  let sel_margin_ps = margin*1e12
  let sel_moves = moves
  print sel_margin_ps sel_moves
end
print measured
.endc
