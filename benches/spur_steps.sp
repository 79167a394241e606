* spur_steps: all 64 pointer transitions through the divider on transistors, at 2.0 and 3.2 GHz
*
* Ring (blocks/ring.sp) tuned by a bench current (see below), phmux, presc, counters and
* cml2cmos, each loaded as in the loop (top/fracn_top.sp): the prescaler on ck0, the counters on
* pck, DIV into cml2cmos, ck2 into the output buffer (blocks/outbuf.sp) with its 100 fF, and
* DIVCLK into a stand-in of the PFD's input (a kit buffer; the PFD is not drawn yet) with the
* 30 fF of wire of the loop. Bench supplies: VDDA and VDDD of the corner, VREG 2.2 V through
* 1 ohm (stands in for the ldo), each block's ib 20 uA from VDDA (stands in for bias).
*
* The sequencer benches/steps_seq.v (Icarus through d_cosim; compiled to steps_seq.vvp in the
* run folder: `iverilog -o steps_seq.vvp benches/steps_seq.v`) is clocked by DIVCLK and follows
* the logic's protocol exactly (at DIVCLK rising edge m: c <- C[m+2], p <- P[m+1]). It walks P
* through the de Bruijn sequence of order 2 over 0..7, so the 64 transitions (a, b) are every
* ordered pair, with s = ((b - a + 3) mod 8) - 3 and C = Nr + floor((a + s)/8): 10 forward and
* 6 backward wraps. Phase A: 2.0 GHz, Nr = 16; phase B from tsw: 3.2 GHz, Nr = 26. The run
* starts from zero (uic) with the supplies ramping up in 2 ns (the kit's self-heating VBIC
* returns NaN in a Newton operating point of decks this large); the ring's swing reference
* (2.4 pF from VREG, ~1 us) starts at -0.46 V so that VREG's ramp lifts it to its 1.70 V; the
* sequencer's 10 warm-up edges cover the start.
*
* Measured (schematic): each DIV period, between differential zero crossings of div_p - div_n
* (not through a bridge), against C T + (b - a) T/8 = (Nr + s/8) T, T being the ring's period
* measured over 400 cycles of the same phase. Prints step_errors (transitions, of the 128, that
* miss by more than T/16), step_err_max_ps_2g0 and _3g2 (worst |error|), the ring frequency of
* each phase, and at 3.2 GHz edge_delay_p0_ps ... p7 (the mean delay of the DIV edges made by
* phase P, from the ring's phi0 edge that launched rung r0, less that of P = 0). A missing or
* extra edge (an error over T/2) fails a measure on purpose, so the run exits non-zero.

.param tsw=650n tstop=1290n
.csparam tsw_v={tsw}

* --- supplies (ramped from zero) and bias currents
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vreg vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
iibm vdda ibm 20u
iibp vdda ibp 20u
iibc vdda ibc 20u
iibd vdda ibd 20u
iibo vdda ibo 20u

* --- oscillator: itune from a bench current through 200 k (stands in for the band DAC and the
* V-to-I: the band DAC's reference filter, ~23 us, cannot settle in a transient operating
* point), 231 uA (2.0 GHz) to tsw, then 400 uA (3.2 GHz) in 1 ns (benches/ring_tune.sp, tt)
vit vit_s 0 pwl(0 0 2n 2.2)
iit vit_s itune pwl(0 0 2n 231u {tsw} 231u {tsw+1n} 400u)
rit vit_s itune 200k
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcwit itune 0 cparasitic c=10f
* the ring-to-phmux route, 5 fF a phase
xcr0p ph0_p 0 cparasitic c=5f
xcr0n ph0_n 0 cparasitic c=5f
xcr1p ph1_p 0 cparasitic c=5f
xcr1n ph1_n 0 cparasitic c=5f
xcr2p ph2_p 0 cparasitic c=5f
xcr2n ph2_n 0 cparasitic c=5f
xcr3p ph3_p 0 cparasitic c=5f
xcr3n ph3_n 0 cparasitic c=5f

* --- divider, wired as top/fracn_top.sp
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc p2 p1 p0 ibm
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 ibc mc tc counters
xdivc vdda vddd 0 div_p div_n ibd divclk cml2cmos
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f
* the output buffer and its load (the specification's 100 fF), and a stand-in of the PFD's div
* input (a kit buffer; NOT blocks/pfd.sp)
xob vdda vddd 0 ck2_p ck2_n ibo clkout outbuf
cload clkout 0 100f
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* --- the sequencer: DIVCLK and the phase bit in through bridges (explicit delays), c and p out
* through bridges (20 ps edges) into kit buffers on VDDD; mark (for the measurement only).
* Each digital line to and from the sequencer passes a 50 ps XSPICE buffer: an analog step that
* ngspice rejects after the co-simulator has advanced past it makes Icarus stop with "time
* reversal"; with the delays, the co-simulator only sees events that several accepted steps
* already lie behind, and its own output edges reach the analog side 50 ps later. The
* sequencer's output delay (400 ps) plus these 50 ps, the bridge and the kit buffer make the
* logic's 0.5 ns.
vfs fss 0 pwl(0 0 {tsw} 0 {tsw+50p} {vddd})
aadc [fss divclk] [fsd dck] seq_adc
.model seq_adc adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
adl1 fsd fsd2 seq_dly
adl2 dck dck2 seq_dly
.model seq_dly d_buffer(rise_delay=50p fall_delay=50p input_load=0)
aseq [fsd2 dck2] [mkd p2d p1d p0d c5d c4d c3d c2d c1d c0d] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["steps_seq.vvp"] delay=1e-12
adl3 mkd mke seq_dly
adl4 p2d p2e seq_dly
adl5 p1d p1e seq_dly
adl6 p0d p0e seq_dly
adl7 c5d c5e seq_dly
adl8 c4d c4e seq_dly
adl9 c3d c3e seq_dly
adl10 c2d c2e seq_dly
adl11 c1d c1e seq_dly
adl12 c0d c0e seq_dly
adac [mke p2e p1e p0e c5e c4e c3e c2e c1e c0e] [mark p2a p1a p0a c5a c4a c3a c2a c1a c0a] seq_dac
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
* code lines from the logic: 10 fF of wire each, as top/fracn_top.sp's cross-block code lines
xcwp2 p2 0 cparasitic c=10f
xcwp1 p1 0 cparasitic c=10f
xcwp0 p0 0 cparasitic c=10f
xcwc5 c5 0 cparasitic c=10f
xcwc4 c4 0 cparasitic c=10f
xcwc3 c3 0 cparasitic c=10f
xcwc2 c2 0 cparasitic c=10f
xcwc1 c1 0 cparasitic c=10f
xcwc0 c0 0 cparasitic c=10f

.option method=trap
* T/50 of the 3.2 GHz clock (periods, not phase noise)
.ic v(xring.xsw.vref)=-0.46
.tran 6.25p {tstop} 0 6.25p uic
.save v(div_p) v(div_n) v(ph0_p) v(ph0_n) v(mark) v(xm.r0_p) v(xm.r0_n) v(divclk)

.control
run
* the pointer sequence x[0..64] and the step s of each transition i = 1..64 (s[0] unused)
compose xs values 0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 1 2 1 3 1 4 1 5 1 6 1 7 2 2 3 2 4 2 5 2 6 2 7
+ 3 3 4 3 5 3 6 3 7 4 4 5 4 6 4 7 5 5 6 5 7 6 6 7 7 0
compose ss values 0 0 1 -1 2 -2 3 -3 4 4 -3 3 -2 2 -1 2 0 1 -1 2 -2 3 -3 4 4 -3 3 -2 3 0 1 -1 2
+ -2 3 -3 4 4 -3 4 0 1 -1 2 -2 3 -3 4 -3 0 1 -1 2 -2 3 -2 0 1 -1 2 -1 0 1 0 1
let step_errors = 0
let missing = 0
let ph = 0
while ph < 2
  if ph = 0
    let nr = 16
    let tfrom = 0
  else
    let nr = 26
    let tfrom = tsw_v
  end
  * the first rise of mark in this phase; E_0 is the first DIV edge after it
  meas tran tmk when v(mark)=0.6 rise=1 td=$&tfrom
  meas tran tra when v(ph0_p)=v(ph0_n) rise=1 td=$&tmk
  meas tran trb when v(ph0_p)=v(ph0_n) rise=401 td=$&tmk
  let tper = (trb - tra)/400
  meas tran e0 when v(div_p)=v(div_n) rise=1 td=$&tmk
  let eprev = e0
  let errmax = 0
  let lat = vector(65)*0
  let i = 0
  while i < 65
    if i > 0
      let tw = eprev + 8*tper
      meas tran ei when v(div_p)=v(div_n) rise=1 td=$&tw
      let err = (ei - eprev) - (nr + ss[i]/8)*tper
      if abs(err) > tper/16
        let step_errors = step_errors + 1
      end
      if abs(err) > tper/2
        let missing = missing + 1
      end
      if abs(err) > errmax
        let errmax = abs(err)
      end
      let eprev = ei
    end
    * the edge's delay from the ring's phi0 edge that launched rung r0 of its cycle
    let tw = eprev - tper - 300e-12
    meas tran tr0 when v(xm.r0_p)=v(xm.r0_n) rise=1 td=$&tw
    let tw = tr0 - tper
    meas tran tph when v(ph0_p)=v(ph0_n) rise=1 td=$&tw
    let lat[i] = eprev - tph
    let i = i + 1
  end
  if ph = 0
    let step_err_max_ps_2g0 = errmax*1e12
    let fring_ghz_2g0 = 1e-9/tper
    print step_err_max_ps_2g0 fring_ghz_2g0
  else
    let step_err_max_ps_3g2 = errmax*1e12
    let fring_ghz_3g2 = 1e-9/tper
    print step_err_max_ps_3g2 fring_ghz_3g2
    * per-P edge delays: the mean latency of the edges made by each phase
    let sum = vector(8)*0
    let num = vector(8)*0
    let i = 0
    while i < 65
      let k = xs[i]
      let sum[k] = sum[k] + lat[i]
      let num[k] = num[k] + 1
      let i = i + 1
    end
    let mlat = sum/num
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
  let ph = ph + 1
end
print step_errors missing
* a missing or extra divider edge fails this measure on purpose (the run exits non-zero)
if missing > 0
  meas tran edges_missing when v(div_p)=1000 rise=1
end
.endc
