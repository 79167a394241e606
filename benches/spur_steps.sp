* spur_steps bench
* ------------------------------------------------------------------------------------------
* spur_steps: divider pointer steps and phase errors on transistors
* ------------------------------------------------------------------------------------------

* Ring, multiplexer (ladder, select register), prescaler and converter on transistors; the
* terminal count and the P shadow from a bench driver at a short period (benches/steps_seq.v,
* d_cosim) through kit buffers. With seq=0, CPU minutes at 2.0 and 3.2 GHz: 13.6 and about
* 16.4 at tt, 12.1 and 16.55 at slow, about 18.0 and 21.5 at fast (hand runs). With seq=1,
* 5.9 for both at tt.

* run, set by benches/measure
* fast: 0 runs 2.0 GHz, 1 runs 3.2 GHz; itn: the tune current for it at the run's corner
* (benches/spur_tune.sp); seq: 0 walks the 64 pointer transitions, 1 steps P from 0 to 7 once
* for the phase errors of a mismatch sample.
.param fast=1
.param itn=400u
.param seq=0
* kpck: pck periods of 2 T a reload (2 or 3), so Nr = 2 kpck ring periods a divider period;
* W = 8 warm-up edges and L pointer values
.param kpck=2
.param nr={2*kpck}
.param nseq={65 - 56*seq}
.param fnom={2.0g + 1.2g*fast}
.param tstep={1/(50*fnom)}
.param tstop={45n + (8 + nseq + 2)*nr/fnom}
.csparam nr_v={nr}
.csparam seq_v={seq}
.csparam fast_v={fast}
.csparam fnom_v={fnom}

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

* ---- oscillator
* Tune by a bench current through 200 k in place of the band DAC and V-to-I, because the DAC's
* 23 us reference filter cannot settle in a transient.
vit vit_s 0 pwl(0 0 2n 2.2)
iit vit_s itune pwl(0 0 2n {itn})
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

* ---- divider path, wired as top/fracn_top.sp but for the counters
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ibm
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xdivc vdda vddd 0 div_p div_n ibd divclk cml2cmos
xcps2 ps2 0 cparasitic c=10f
xcps1 ps1 0 cparasitic c=10f
xcps0 ps0 0 cparasitic c=10f
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f

* modulus held low (divide by 2), from a tie cell through a kit buffer as the counters drive it
xtielo lo vddd 0 sg13g2_tielo
xbmc mc lo vddd 0 sg13g2_buf_4

* the counters' clock input: their own converter and its first inverter
xcv vdda vddd 0 pck_p pck_n ibc ck cml2cmos
xwck ck 0 cparasitic c=5f
xck1 ckb ck vddd 0 sg13g2_inv_4
xwckb ckb 0 cparasitic c=5f

* the output buffer's input: a follower pair, as phmux's own stand-in d3x for it
* Leave out the buffer's CMOS stages and 100 fF: their edges at the ring's rate cut the time
* step, and the auxiliary phase buffer's cascode hides them from the ring (t_cin).
xobl vdda 0 ck2_p ck2_n obl_p obl_n phmux_efs lr=37.7u

* PFD input stand-in (a kit buffer)
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* ---- driver
* Give d_cosim an output delay above the time step. With less, an output that Icarus makes
* inside a step makes d_cosim cut the step back, ngspice can land before Icarus's time, and
* Icarus stops with "time reversal". The driver's 120 ps, this 10 ps, the bridge and the kit
* buffer make about the counters' clock-to-tc.
vsq sqs 0 {seq*vddd}
vkp kps 0 {(kpck - 2)*vddd}
aadc [kps sqs ck] [kpd sqd ckd] seq_adc
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
aseq [kpd sqd ckd] [dnd mkd p2d p1d p0d tcd] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["steps_seq.vvp"] delay=10p
adac [dnd mkd p2d p1d p0d tcd] [done mark p2a p1a p0a tca] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p)

* tc as the counters' strong last stage, ps as their shadow flops
xbtc tc tca vddd 0 sg13g2_buf_4
xbp2 ps2 p2a vddd 0 sg13g2_buf_1
xbp1 ps1 p1a vddd 0 sg13g2_buf_1
xbp0 ps0 p0a vddd 0 sg13g2_buf_1

* ---- transient at T/50
* Start the swing reference at -0.46 V, so that the 2 ns VREG ramp lifts it through its 2.4 pF
* to its settled 1.70 V (its own time constant is near 1 us). Stop once done rises: tstop only
* bounds the run, since the prescaler leaves its balanced start only at 22 to 35 ns (Design
* failures). KLU runs this deck a quarter faster than the default solver, and the deck has no
* .noise for KLU to break.
.option method=trap klu
.ic v(xring.xsw.vref)=-0.46
.tran {tstep} {tstop} 0 {tstep} uic
.save v(div_p) v(div_n) v(ph0_p) v(ph0_n) v(mark) v(done) v(xm.r0_p) v(xm.r0_n)
.save v(xm.r2_p) v(xm.r2_n) v(xm.q0_p) v(xm.q0_n) v(xm.q1_p) v(xm.q1_n) v(xm.q2_p) v(xm.q2_n)
.save v(xm.fk_p) v(xm.fk_n) v(pck_p) v(pck_n) v(tc)

.control
stop when v(done) > 0.6
run

* ---- pointer sequence
* Keep negative numbers out of compose, which reads "1 -1" as 1 - 1.
let seq = seq_v
if seq
  compose xs values 0 1 2 3 4 5 6 7 0
else
  compose xs values 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7
  + 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 0
end

* Preset every measure to -1 and test it before use, because a failed meas keeps its old value.
let nr = nr_v
let nx = length(xs)
let measured = 1
if nx <> 65 - 56*seq
  let measured = 0
end
let edges = vector(nx)*0
let periods = vector(nx)*0
let lat = vector(nx)*0

* ---- first edge and a first ring period
* Find the sequence's first edge by the select register, not by the mark's timing: divider
* edges fall 0.1 to 0.3 ns after the mark, and at tt, 3.2 GHz one fell on it (Design failures).
* From a reload before the mark, each edge's pointer is read at r2's next fall, where the
* register has held it longest. The first nonzero pointer is the sequence's first nonzero entry.
let dq0 = v(xm.q0_p) - v(xm.q0_n)
let dq1 = v(xm.q1_p) - v(xm.q1_n)
let dq2 = v(xm.q2_p) - v(xm.q2_n)
let lead = 2 - (xs[1] gt 0)
let scan = vector(6)*0
let e0 = -1
let tmk = -1
meas tran tmk when v(mark)=0.6 rise=1
if tmk < 0
  let measured = 0
end
if measured
  let tw = tmk - nr/fnom_v
  let k = 0
  while k < 6
    let tedge = -1
    meas tran tedge when v(div_p)=v(div_n) rise=1 td=$&tw
    if tedge < 0
      let measured = 0
      break
    end
    let scan[k] = tedge
    let tr2 = -1
    meas tran tr2 when v(xm.r2_p)=v(xm.r2_n) fall=1 td=$&tedge
    if tr2 < 0
      let measured = 0
      break
    end
    let qbit0 = 9
    let qbit1 = 9
    let qbit2 = 9
    meas tran qbit0 find dq0 at=$&tr2
    meas tran qbit1 find dq1 at=$&tr2
    meas tran qbit2 find dq2 at=$&tr2
    if qbit0 = 9 | qbit1 = 9 | qbit2 = 9
      let measured = 0
      break
    end
    let pk = (qbit0 gt 0) + 2*(qbit1 gt 0) + 4*(qbit2 gt 0)
    echo scan edge $&k at $&tedge pointer $&pk
    if pk > 0
      if pk <> xs[lead] | k < lead
        let measured = 0
      else
        let kfirst = k - lead
        let e0 = scan[kfirst]
      end
      break
    end
    let tw = tedge + 0.25/fnom_v
    let k = k + 1
  end
  if e0 < 0
    let measured = 0
  end
end
if measured
  let tra = -1
  let trb = -1
  let span = 2*nr + 1
  meas tran tra when v(ph0_p)=v(ph0_n) rise=1 td=$&e0
  meas tran trb when v(ph0_p)=v(ph0_n) rise=$&span td=$&e0
  if tra < 0 | trb < 0
    let measured = 0
  end
end

* ---- divider edges, and the ring period over the Nr cycles after each
* Look for each edge from a quarter period after the last one, so that an extra edge shows as a
* period short by over T/2, as a missing one shows as one long by over T/2. Take T over each
* divider period itself, because the swing reference still settles (1 us) and moves the ring's
* period over the run.
if measured
  let tfirst = (trb - tra)/(2*nr)
  let span = nr + 1
  let edges[0] = e0
  let i = 0
  while i < nx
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

* ---- ring period over the run, and its drift over it
if measured
  let cycles = (nx - 1)*nr
  let late = cycles - 2*nr + 1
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
* The terminal count comes every kpck pck periods, Nr ring periods, so a divider period holds
* Nr T and the pointer's move, with no wrap: P from 7 to 0 is Nr T - 7T/8.
if measured
  let tper = (trd - tra)/cycles
  let step_errors = 0
  let edge_faults = 0
  let errmax = 0
  let i = 1
  while i < nx
    let from = xs[i - 1]
    let to = xs[i]
    let step = to - from
    let err = (edges[i] - edges[i - 1]) - (nr + step/8)*periods[i]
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
  let ring_drift_ppm = ((trd - trc)/(2*nr) - tfirst)/tper*1e6
  print step_errors edge_faults step_err_max_ps fring_ghz ring_drift_ppm
end

* ---- edge delay of each pointer
* Each P's latency less P T/8, averaged over its edges, as the model's parameter file takes it
* (edge_delay_<rate>_0P, seconds); P comes from the driver's sequence, never from the edge.
if measured
  let total = vector(8)*0
  let count = vector(8)*0
  let i = 0
  while i < nx
    let k = xs[i]
    let total[k] = total[k] + lat[i] - k*tper/8
    let count[k] = count[k] + 1
    let i = i + 1
  end
  if vecmin(count) < 1
    let measured = 0
  end
end
if measured
  let delay = total/count
  let k = 0
  while k < 8
    let dk = delay[k]
    if fast_v
      echo "edge_delay_3g2_0$&k = $&dk"
    else
      echo "edge_delay_2g0_0$&k = $&dk"
    end
    let k = k + 1
  end
  let edge_latency_p0_ps = delay[0]*1e12
  print edge_latency_p0_ps
end

* ---- edge slope at the multiplexer's output
if measured
  let fkd = v(xm.fk_p) - v(xm.fk_n)
  let fks = deriv(fkd)
  let tw = edges[0]
  let slope = -1
  meas tran slope find fks when fkd=0 rise=1 td=$&tw
  if slope <= 0
    let measured = 0
  else
    if fast_v
      echo "edge_slew = $&slope"
    end
  end
end

* ---- select margin
* Time a select bit's move from r2's fall after the edge before, to its first 0.1 V of the
* 0.7 V differential swing. Every bit that changes must move before the next edge.
if measured
  let margin = 1
  let moves = 0
  let i = 1
  while i < nx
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
