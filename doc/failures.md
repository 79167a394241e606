# Design failures

Each design failure met while building the IP: what failed, its cause, its fix. Newest at the
end of each part.

## 1. Loop and benches

- **The whole transistor loop is far over 30 minutes a corner (R10).** The kit's PSP103 MOS
  model (OSDI) costs about 13 µs an evaluation on this machine and the npn13G2 (VBIC with
  self-heating) about 5.5 µs (one device swept 120 000 times, .dc, tt). The loop holds several
  hundred of each, and 4 µs of loop at 50 steps a VCO cycle at 3.2 GHz is 640 000 time points.
  The record is under "Run time" below. Fix: the loop bench takes the specification's two-run
  form (benches/measure loop).
- **The behavioural oscillator's phase started at 10¹² V.** The operating point solved the phase
  integrator's capacitor as open, so its node sat at the current times the 1e15 Ω leak, and the
  loop ran on garbage phases (and ngspice crawled). Cause: an initial condition given with `ic=`
  on the capacitor, which acts only under `uic`. Fix: the integrator's current is zero at the
  operating point (`time > 0`) and the leak returns to the starting phase.
- **Hard comparisons and kinks in behavioural sources stalled ngspice.** The band DAC's and the
  pump's code decoding (`v(b8) > 0.6`) and the V-to-I's `max()` made the Newton iterations cycle
  as a code line ramped, down to a hang. Fix: smooth thresholds (tanh over 20 mV) and a smooth
  positive part; the pump's behavioural output fades near its rails as a real one does.
- **A probe run must stop at a rising edge.** Stopping once DIVCLK is high stopped at once where
  DIVCLK started high. Fix: pause when it is low after 2 ns, then resume to the first high.
- **The logic's presets did not reach the operating point.** d_cosim reports its outputs only
  after its delay, so the operating point saw every code at zero (regulator off, band 0). Fix:
  a configured start of the logic (benches/logic_cosim.sv) and the reset input made to rise at
  20–70 ps, since d_cosim passes an input only when it changes; the codes still read zero for
  the first 0.3 ns of each run, which the loop's start absorbs.
- **The loop's runs stalled at their first time point under uic.** "Timestep too small, initial
  timepoint" on the bias's npn13G2, in run A's probe and in the ring bench: the operating point
  written as initial conditions holds the circuit nodes, but under uic the npn13G2's internal
  nodes start at zero. Fix: the same values as .ic without uic, so that ngspice solves the
  operating point with those nodes held and the internal nodes follow.
- **The ring bench took 4.4 minutes a tune current.** Each of its four points solved the
  operating point again (2600 Newton iterations, 165 s) before an 18 ns transient (95 s). Fix:
  the four currents as a staircase in one transient of 50 ns (8 minutes in all at tt); the
  frequency at 380 µA agrees with the separate run to 0.15%.
- **Two d_cosim libraries in one deck crash ngspice** (segmentation fault, two Verilator
  libraries with the same class names). So each deck holds one d_cosim instance: the logic; the
  behavioural dividers are XSPICE gates.

## 2. Device tables (benches/tables.py)

- `wrdata` with negated names (`-i(vc0) -i(vc1)`) is read as one subtraction, giving a single
  column. Fix: write `i(vc)` and negate in Python.
- The operating point of the 48-stage bias run failed at 3.3 V ("Transient op failed", NaN in
  the npn temperature limit): many self-heating npn13G2 with no starting guess. Fix: a
  `.nodeset` per stage and the KLU solver (DC and transient only; never .noise).
- Delay runs took about 30 s each: six chains shared a deck, so the fastest set the time step
  and the slowest the length. Fix: m = units, two chains per deck grouped by load, one edge.
- Leaving the stage after the measured one unloaded moved the delay by 4% (through Cbc). Fix:
  every load of the measured stage is itself loaded.
- A time step taken from an RC estimate four times too large shifted delays by 3%. Fix: a step
  fitted to the measured delays, checked against one four times finer.
- 103 of 288 slow-corner decks had not settled in their window. Fix: a 1.4 times longer window
  at slow.
- A 1:1 hv mirror with the diode at Vds = Vgs gives tails 4% high at 2.2 V and 15% high at 3.3 V
  (channel-length modulation). The table bench trims its reference; blocks match Vds or cascode.

## 3. Logic (rtl/)

- A 24-bit ripple accumulator arrived at 5.3 ns against DIVCLK's 3.0 ns (trial synthesis, slow
  Liberty). Fix: registered stage inputs and 8-bit segments with pipelined carries (1.9 ns).
- The N.F decode in the count path (F[23] → Nr → Nr±1 → C) missed by 0.38 ns. Fix: register the
  decode.
- Three adders in the pointer path (y → k+y → ptr+s → C) missed by 0.8 ns. Fix: a step register.
- Icarus took about 80 µs a DIVCLK edge, too slow for 2^16-cycle windows. Fix: the same
  testbench also runs built with Verilator for the long windows.
- Verilator 5.046 lost counters zeroed in an `initial` block after a task call. Fix: initialise
  them at declaration; a tally check stops the run if the counts don't add up.
- Icarus 13's `if ($isunknown(x))` is true for known values. Fix: `(^x) === 1'bx`.
- A comment beginning "Verilator…" is read as a pragma (BADVLTPRAGMA). Fix: reworded.
- vlnggen names its output after the first `*.v` argument; with only `.sv` sources it writes
  `.so`. Fix: build in a folder of its own and rename the library.
- With rst_n low from time 0 the asynchronous-reset flops see no edge and stay unknown (Icarus)
  or zero (Verilator) until their first clock. Fix: the testbenches assert rst_n with an edge.
- With a ring 25% slow the loop model's lowest bandwidth was 1.87 MHz, under the 2 MHz row, and
  with a ring 25% fast it ran from 3.43 to 3.98 MHz (test parameter set, all N.F). Cause:
  the pump table was indexed by round(N.F), so Icp followed N but not the ring's tuning gain, and a
  slow ring's lower gain went straight into the loop gain. Fix: the table is indexed by the band
  code in use, with Icp proportional to the band's frequency at vmid from the tuning bench at tt.
  A slow ring locks on a higher band and gets more current. The model then gives 2.62 to 3.00 MHz
  (slow), 2.74 to 3.09 MHz (typical) and 2.53 to 3.08 MHz (fast), with at least 60° of phase
  margin, over a word grid that holds the words of both bands beside every step of the table.
- The REFCLK watchdog raised LOL on a locked loop in fallback (88 of 107 words in the loop model,
  test parameter set). Cause: it sampled a REFCLK toggle on DIVCLK, and a locked DIVCLK whose
  edges fall alternately before and after the REFCLK edges sees that toggle stand still. Fix:
  the watchdog counts REFCLK edges in a 3-bit Gray code and flags only a count that stands for 8
  DIVCLK cycles.
- Drift tracking lost lock during the model's temperature ramp. Cause: it stepped the nine-bit
  band code as one number, so a carry from fine code 15 went into the next coarse code, which
  runs slower because the fine range overlaps the coarse step. Fix: tracking steps the fine code
  alone and stops at 0 and 15.

## 4. Wire loads

- `C… a b cparasitic c=…` fails in ngspice ("unknown parameter"): the kit's cparasitic is a
  subcircuit. Fix: an X line, as the kit's schematic symbol writes it.

## 5. Bias, regulator, window comparators

- A two-loop bandgap (PTAT core and a scaler op-amp) gave 36–40 dB of output-current PSRR at
  1 MHz: the scaler loop answered coupling into its 120 kΩ node by moving every mirror gate. Fix:
  a single-loop Banba core (vbg = I·R3 outside any loop) and mirror gates decoupled to VDDA.
- The bias stuck at zero current: the cascode bias came from a branch cascoded by itself. Fix: an
  uncascoded bias branch and start-up followers that lift both nodes.
- The start-up sense npn first saturated, then at Vce ≈ 2.3 V passed the kit's vce_max of 1.6 V,
  and weak avalanche made vbg follow VDDA (35 dB at 1 kHz). Fix: an NMOS cascode holding Vce
  near 1 V (≥ 55 dB from 1 kHz to 1 MHz).
- Temperature trims taken from a `dc temp` sweep zig-zagged by ±3 mV (not converged). Fix: trim
  on separate operating points at −40, 27 and 125 °C.
- A regulator with a single pass device gave 33 dB at 1 MHz. Fix: a cascoded pass device with
  its gate referred to VDDA, a buffer cascode and a PI network to VDDA.
- VREG went to VDDA for 3 µs at enable: the amplifier's output sat at its tail while disabled.
  Fix: a PMOS holds it at VDDA while off.
- The regulator lost 8 dB of PSRR with the real bias: nodes that follow VDDA kicked ripple back
  into vbg's 120 kΩ. Fix: a cascoded input pair with its cascode gates on the ib node.
- The window comparator's two-gate hysteresis switch let the reference float while both gates
  were half on (release at 1.736 V, not 1.77 V). Fix: an rhigh keeper and one gate.
- VREG's noise gave 4.17 ps of the 8 ps jitter row against its 1.0 ps budget (blocks bench at
  tt, model). A per-device .noise of VREG (blocks_ldo's circuit at tt, weighted by 1/f² and a
  3 MHz high-pass) found the bias behind 18% to 46% of it, led by its amplifier and the vbg
  mirror, while the rest spread over the feedback divider, Rz, the pair and the mirror. Fix: an
  RC filter on vbg before the pair (rhigh 1.6 MΩ, cmim 5 pF, 20 kHz, τ = 8 µs, no DC current).
  VREG's noise at 1 MHz fell from 1.37e-14 to 5.0e-15 V²/Hz, and at 100 kHz from 1.4e-12 to
  5.8e-14 V²/Hz. The blocks bench at tt gives 2.20 ps for the regulator (met in part: the 1.0 ps
  budget is not), and ldo_psrr_1m improves from 0.0035 to 0.0026. The regulator's own bench
  (make ldo-bench) at tt, slow and fast gives the same output voltage, turn-on, droop and
  settling before and after, within 0.5 mV and 0.01 µs. After the load step a slow tail of
  0.1 mV remains, the filter node recovering from the pair's kick. PSRR at 1 MHz and 9 mA rises
  by 1.3 to 6.0 dB, and at no load it falls by 0.4 to 2.3 dB (44.4 dB least, against 40 dB).
  The quiescent current at no load is 318 µA at tt before and after, but at slow it reads 307
  and then 283 µA and at fast 409 and then 357 µA, with VREG equal to 0.1 mV. The cause of that
  step is not found.
- **The regulator's reference filter moved the loop bench's start off lock.** With the filter in,
  the DC part's operating point (benches/loop_op.sp, ngspice's 100 µs transient fallback)
  solved the pump's AC-coupled UP latch on (gon 2.23 V, goff 3.27 V, 325 µA out of the held
  vctrl) and left the band DAC's filter 49 mV off its input, and run A to the step (make loop by
  hand at tt, schematic) drove vctrl from 1.40 to 2.18 V in 300 ns. The detector then found no
  divider edge within 4 ns of reference edge 19, and run B's chain stopped there. Without the
  filter the same start solves the latch off, as in every landed loop run. Taken out again
  until run A's start holds the latch in its dump state and its slow filters settled (section
  10), so the loop bench and the blocks bench run the regulator without it. The blocks bench's
  model then gives 9.50 ps of jitter at tt (the regulator 4.34 ps), from the parameter file of the
  run with the filter and the regulator's noise and rejection of the run before it (fracn_model
  rows, by hand).
  fallback ended unsettled (VREG 0.08 V). Fix: `.nodeset` guesses in the blocks; benches use
  `optran 1 1 1 10n 100u 0` with DC supplies for the operating point.

## 6. Prescaler, counters, converters, output buffer

- cml2cmos with one mirror-loaded comparator: duty 54% at 2.3 GHz (tt); the mirror gives unequal
  rise and fall delays. Fix: two comparators of opposite sense with cross-coupled keepers.
- cml2cmos with inverters straight on the level-shifted nodes: duty 62/44/76% (tt/slow/fast); the
  follower's shift rises fast but falls at its sink current, and the inverter's threshold moves
  with the corner. Fix: differential comparators after the shift.
- Cross-coupled dynamic sinks on the level shift latched the stage (2.4 ns delay). Dropped.
- A binary down counter of kit nor4/xor/mux2 cells stuck its bit 2 at 4.6 GHz (tt): about 440 ps
  of clock-to-q and logic in a 435 ps period. Fix: a 5-bit LFSR with a NAND-NAND reload mux and
  a reload ROM.
- Modulus loop, first cut (mc straight into the prescaler's second flop): mb arrived 33–40 ps after
  the sampling edge at 4.6 GHz (tt), moving the swallow a period later, later double swallows.
  Cause: the prescaler's clock-to-pck (63 ps) and a slow level shifter (108 ps). Fix: a retiming
  flop in the prescaler, a single hv switch at 200 µA into 1.74 kΩ, the mc pulse rescheduled.
- The retiming flop clocked by the internal pck still double-swallowed at tt (mb 39 ps before
  its edge against a setup over 40 ps). Fix: its clock through a CML buffer, about 40 ps later.
- An hv pair at 300 µA for mc went into triode (source at 0.14 V): no swallow. Fix: a single
  switch at 10 µA/µm.
- tc through a buf_2 after the reload flop on the delayed clock arrived about 435 ps after its
  pck edge at 4.6 GHz, racing phmux's sampling edge. Fix: a tc flop of its own on the first clock.
- outbuf built from cml2cmos and a driver: duty 45% at 3.2 GHz (tt), and at slow the converter
  stopped toggling at 3.2 GHz. Replaced by an AC-coupled design (followers, cap_cmim, self-biased
  inverters); its slow corner is still not met (open, signoff/pending).
- **The output buffer misses its edges and duty at slow (open).** Bench outbuf
  (benches/outbuf_edges.sp, the bias block on transistors, 100 fF, schematic) at slow: rise
  50.6, 65.8 and 81.0 ps and duty 48.6, 42.2 and 44.8% at 2.0, 2.6 and 3.2 GHz, against 40 ps
  and 45 to 55%. The rise slows with frequency, so the stages before the driver, not the driver,
  set it. Attempt 1: the driver and its dummy 1.5 times wider (NMOS 21 µm, PMOS 33 µm): rise
  45.6 to 76.1 ps, duty 42.8 to 59.4%; the wider gate slows inv_16 as much as the driver gains.
  Attempt 2: that driver with an inv_4 between each self-biased inverter and its inv_16: rise
  35.2 and 36.0 ps, fall 29.3 and 29.5 ps at 2.0 and 2.6 GHz, but at 3.2 GHz the output lost
  its edges (duty 4.3%, a rise of 974 ps read across missing cycles), likely the self-biased
  inverter's small swing at 3.2 GHz against inv_4's own threshold. Attempt 3: the inv_4 stage
  with the original driver: 43.2 and 43.5 ps at 2.0 and 2.6 GHz, and again no edges at 3.2 GHz
  (duty 12.8%). Attempt 4: that stage built of the self-biased inverter's own devices (4 and
  6 µm, ng 2), so that its threshold matches: 42.8 and 43.1 ps, and no edges at 3.2 GHz (duty
  11.3%), so the threshold is not the cause; the extra stage's failure at 3.2 GHz is not
  understood. All reverted.
- Benches: ideal current-source tails in stand-ins made operating points go NaN through the
  kit's HBT self-heating model. Fix: rppd tails or kit mirrors in stand-ins.
- **The modulus loop counted C + 1 for odd C at 3.2 GHz, slow, −40 °C, with ib_presc and
  ib_cnt from 20 µA sources** (the case filed as issue 24; hand runs of benches/divider_count.sp
  at slow, −40 °C, schematic, its supplies ramped over 1 ns and phmux's inputs as capacitors).
  With 20 µA sources and phmux's buffer as a 2.33 kΩ Norton source, all 8 cycles at C = 25
  counted 26, and with C changed each cycle 11 of 16 cycles were wrong: mb crossed vref 46.7 ps before the retiming flop's clock,
  against a setup of about 40 ps, after 342.8 ps in the counters' converter and 233.0 ps from ck
  to mc falling. On the bias block's own currents, which track the level shift's rppd, the same
  bench counted every cycle with mb 103.9 ps ahead (converter 284.1 ps, mc rising 128.2 ps and
  falling 231.6 ps after ck). Cause: mc's falling edge passed three stages of the TSPC flop (y,
  qb and the inverter after it) on top of the converter. Fix: the mc flop drives mc from qb with
  its D inverted by a nand2, so mc falls one stage after ck and rises two
  (counters_tspc_inverting). Tried at slow, −40 °C on the bias block: pull-up 8 µm (mb 106.9 ps
  ahead, mc now rising in 166.8 ps), 12 µm with 6 µm pull-downs (124.5 ps, kept), 16 µm with
  8 µm (119.7 ps: the wider gates load ck, and the converter took 296.6 ps), 20 µm with 5 µm
  (89.5 ps). The converter's comparator tails at 24 units in place of 16 gained 7.6 ps alone and
  were dropped. With the 20 µA sources the kept flop counted all 16 cycles, with mb 65.6 ps
  ahead.
- **The divider bench stalled at fast, −40 °C** (time step 7.8e-24 s at 2.87 ns, in the
  prescaler's npn13G2 xqd1, as the divider's supplies ramped over 1 ns). Fix: a 5 ns ramp,
  which ran through (a hand run of that deck at fast, −40 °C: every cycle counted C, mb 360.8 ps
  ahead).

## 7. Detector, pump, filter

- A cross-coupled hv level shifter could not pass a 300 ps UP pulse (rise up to about 1 ns):
  1.2 V barely drives an hv NMOS. Fix: lv switches under hv cascodes, the UP gates driven by
  capacitive coupling into a latch referred to VDDA.
- The coupled UP latch first reached only Vsg 0.43 V, so the UP current ramped for about 40 ns
  (96 fF of coupling against about 60 fF on the node). Fix: an 8 µm switch, 183 fF coupling,
  inv_8 drivers.
- +20 fC a cycle of charge at zero phase error: make-before-break drives took charge from
  floating cascode sources. Fix: each switch pair driven by one signal and its inverse a stage
  later, keep-alive currents, shorter PMOS fingers, a NOR2 stretch on DN (1.5 fC at tt).
- The pulse charge depended on earlier pulses: the vctrl-side cascode sources floated between
  pulses. Fix: a 2% keep-alive.
- Cascode gate biases bounced ±50 mV. Fix: 0.6 pF of decoupling.
- −3 to −5% mismatch at code 15 once the UP switch shrank: the PMOS source left saturation. Fix:
  0.63 V of headroom and wider PMOS cascodes.
- A bench with an ideal source alone on vctrl stalled at slow ("timestep too small"). Fix: 10 Ω
  in series with the bench's ammeter.
- A large jump of the div edge in the window bench left the tri-state detector in the "ref leads
  by T − Δ" state. The stimulus now steps gradually.
- **The pulse deck took the pump's charge from pulses that came too seldom (T4).** Its first
  schedule put UP and DN in slots of their own, so each latch switched every 16 to 32 ns, and
  its coupled gate relaxed toward vlo between pulses for longer than in the loop. At slow, code
  5, vmid, UP then fell short of DN by a steady 6 fC from 0.4 to 2.8 ns (39.8 against 46.8 fC at
  0.4 ns; blocks_cp_widths, schematic), 14 fC at code 13. Fix: UP and DN each every 8 ns, UP in
  the first half of a slot and DN in the second, each half integrated on its own, and a pair of
  pulses after each step of vctrl to settle the latches.
- **The UP pulse falls short at slow (T4), open.** The pulse deck (benches/blocks_cp_pulse.sp,
  schematic, codes 2 to 8 at 0.9, 1.4 and 1.9 V) finds UP's current while a pulse lasts 2.5 to
  3% above DN's at both tt and slow, but UP's edges lose 5 to 12 fC at slow against 0.5 to 5 fC
  at tt, where DN's lose 0 to 2 fC at slow and 1 to 4.6 fC at tt. At 0.75 ns UP then falls
  short of DN by 2.7 to 9.9% at slow (code 2, 0.9 V to code 5, 1.9 V), while at tt at 0.62 ns it
  leads by 0.6 to 7.6% at 0.9 and 1.4 V and trails by up to 1.2% at 1.9 V. The UP current thus starts
  about 60 ps late against its input at slow and 9 ps at tt. Attempt 1: vlo moved from
  VDDA − 1.12 V to the tt coupled level, VDDA − 1.0 V (rlo 96 to 86 µm), so that the dump
  switch between pulses and the replica's switch see the UP switch's drive during a pulse. UP's
  edge loss at slow fell only from 7.5 to 6.2 fC (code 5, 1.4 V) and its current rose 2.2%, so
  the mismatch at slow moved from −6.2 to −2.5% but at tt from +3.3 to +5.3%: the spread
  between the corners shrank only from 9.5 to 7.8 points, and the gate level between pulses is
  not the cause. Reverted. The next lever is the UP switch's turn-on at slow (its
  coupling edge and width), not tried for want of time. The model takes the measured charges as
  they are, so the reference spur rows carry this mismatch.
- **A step of vctrl moved the next pulses' charge for tens of nanoseconds.** With one block of
  slots per code and level, the levels rising at one code and falling at the next, the mismatch
  at 0.6 ns followed the direction of the last 0.5 V step, not the code: at slow and vctrl
  1.4 V, −11.6% after a rise against −0.4% after a fall (codes 2 and 1; tt 1.5% against 5.7%).
  The step kicks the cascode bias lines through the cascodes' Cgd (vbpc recovers through 31.5 kΩ
  and 0.6 pF), and the loop never steps vctrl so. Fix: the levels in the outer loop, each step
  followed by 48 ns with no pulse, and the codes stepped one at a time inside it, each with an
  idle slot and a settling pair of pulses.
- **The UP latch came up on in the pulse deck** (tt, code 0: 315 fC of idle charge in 4 ns, the
  whole of Icp). The transient operating point does not keep the latch's .ic. Fix: hold for the
  first 10 ns, as the logic's reset holds it, which puts the latch in its dump state.
- **The pulse deck's vctrl sat 0.37 V above its levels** (tt, 1.28 against 0.9 V). The operating
  point drove the pump's idle current through the 1 MΩ that held vctrl's DC, and the filter kept
  that offset for the whole run. An .ic of vctrl under the transient operating point made it
  worse: vctrl started at 3.09 V (slow) and rose above VDDA, so the pump's junctions conducted
  and the charges of the codes after the first were lost. Fix: 2 kΩ from vctrl to the filter's
  ground side, so that its current passes the ammeter with the filter's and counts as the
  pump's, and a pair of pulses at 20 ns that sets the latches before the run.
- **The pulse deck's transient operating point failed with KLU** ("Transient op failed, timestep
  too small", tt). Dropped KLU there.
- **The pulse decks are over their 5 CPU minutes at a corner, open.** Each UP or DN edge costs
  the pump, bias and regulator about a second of Newton iterations, so the time follows the
  number of pulses, not the length of the run. Wall minutes of one-thread runs on the shared
  machine, an upper bound of their CPU minutes: the whole pulse deck (14 codes, 6 levels,
  504 pulses) 15.7 at tt, 12.9 at slow and 13.3 at fast, the widths deck 3.8 at tt and 3.2 at
  slow, and a mismatch sample's deck (codes 2 to 8 at 0.9, 1.4 and 1.9 V) 4.6 to 5.3 at tt and
  4.1 to 5.8 at slow. The block decks' parameter runs take the pulse deck beside their other
  decks; a sample runs the sample's deck alone.
- **The pulse deck's operating point failed at fast** ("Timestep too small; initial timepoint:
  trouble with xbias.xq1", NaN in the bias's npn13G2 at −40 °C), with the transient operating
  point and with the plain one while the latch's .ic held its nodes. Fix: the plain operating
  point without the .ic; hold sets the latch. The tt and slow figures did not move (codes 2 to
  8, to the printed digit). The widths deck still fails at fast with either operating point,
  also started at code 0 and with vctrl at 0.3 V (three attempts), and its plain operating
  point fails at tt, so it keeps the transient one and the latch's .ic, with which tt and slow run; it runs
  by hand alone (measure blocks --decks pump), and the parameter runs take the pulse deck
  without it; open.
- **A coarse time step moved the pulse charges by about 3 fC.** The widths deck read 50.4 fC at
  0.4 ns with a 40 ps time-step limit and 54.1 fC with 150 or 500 ps (tt, code 5, the same
  widths at the pump's input to 6 ps), while the run took 3.1, 2.5 and 2.0 minutes. The decks
  keep a 100 ps limit for time: the offset is common to UP and DN (their difference moved by
  under 1.5 fC) and lands in the edge charges, which the reference spur weighs at the pulses'
  own instants.

## 8. Runner

- A failed `.meas … param=` prints "name = failed": the runner did not count it as a failed
  measure, so a figure could silently vanish. Fix: benches/spicekit.py counts it.

## 9. Run time (R10)

The whole transistor loop at tt has not been run to its end. Its cost is measured instead on run
B, which is the same whole transistor deck with the logic in the loop (benches/measure loop, tt,
one thread, `signoff sim signoff/fracn.toml loop --corner tt --samples 0`, by hand on this
machine while other runs shared its cores): 17 072 time points for 104.6 ns of loop in 21 minutes
of transient, about 74 ms a point at a 6.25 ps step, with the KLU solver and d_cosim in the deck.

A whole run of 4 µs at T/50 of 3.2 GHz needs at least 640 000 points, so about 13 hours a corner.
This is far over 30 minutes a corner, so the two-run form is the plan of record. The same hand
run took 50 minutes for the whole loop bench: the operating point and the ring fit 8 minutes,
then run A (41 minutes) beside run B's chain (its start 3 minutes, run A again to the step 12
minutes, run B's probe 5 minutes and run B 21 minutes). In the landing's `.ci/run` on a clean
clone, run B took 23 minutes, run A 41 minutes, and the whole `.ci/run` 60 minutes.

- **Deck time-outs stopped a clean-clone `.ci/run`** (2e7939d, every bench side by side, a load
  of about 15 on 8 cores). The tuning deck ran past its 9 minutes at slow (−40 and 125 °C) and at
  tt, −40 °C, and the loop bench's ring fit past its 20 minutes, so the tuning and loop rows had
  no figure. The same decks take about 9 and 8 minutes alone. Fix: time-outs of 30 minutes for
  the tuning deck, 45 for the ring fit, 20 to 30 for the operating points and start decks, and
  140 for the loop bench. A time-out only stops a hung run here and never limits a simulation,
  which every deck bounds by its own stop time.
- **The block decks ran three times a corner** (review T9). The blocks, loop and spur benches
  each ran all seventeen block decks at tt for their model's parameters, about 95 CPU minutes a
  set, so a `.ci/run` spent about 190 CPU minutes on copies. Fix: a deck runs once a signoff run
  and corner. The first bench to ask locks a key of the deck's text, the corner's models, the
  netlist, the sample and every source, runs the deck and keeps its printed lines in the run's
  own folder. The other benches wait for the lock and read those lines. A failed deck keeps
  nothing, so a later bench runs it again, and signoff empties the folder at every run.
- **No block deck was shared in the `.ci/run` of c189737.** The key held signoff's header and
  netlist with their first comment line, which names the bench, so every bench made its own
  key. Fix: the key leaves comment lines out. The pump's pulse measure also read its raw file
  from the bench's own folder, which a shared deck leaves empty. Fix: it reads the folder of the
  run that made the file. Both were checked on that run's own header, netlist and pulse deck,
  not in a whole `.ci/run`.
- **The clean-clone `.ci/run` of c189737 took 128 minutes**, over CI's limit of 120 (signoff
  verdict OPEN). The loop bench waited about 10 minutes for a core behind the tuning runs, its
  operating point and ring fit took 33 minutes under a load of 12 to 15 (three copies of the
  block decks and the new pulse deck beside them), run A to the step 22, run B's probe 12 and
  run B 43 (21 to 30 before, cause not found). The spur bench's divider-step runs took about 95
  CPU minutes each. Fix so far: the shared block decks, which take the copies off. Open: run B's
  time and the divider-step run with a short terminal-count period.
- **The loop's chain of runs sets the whole run's time.** A hand run of the loop bench at tt on
  2a3a7da (about eight ngspice runs on the machine beside it) took 2.7 minutes for the operating
  point, 24 for the ring fit, 4.5 for run A's probe, then 18.5 for run A to the step, 11.5 for
  run B's probe (7.7 ns of start) and 42.2 for run B, against 60.9 for run A beside them. Its
  figures equal the clean-clone run's (16.80 ppm, step 51.1 ps and 744 ns, run B 0 and 0,
  77.79 mW). Fix: the ring fit runs its four tune currents side by side, one ngspice each (about
  10 CPU minutes each by hand, the same 2.75719 GHz at 320 uA and 3.92927 against 3.92645 GHz
  at 500 uA), the model's block decks run after runs A and B, where the blocks bench has run
  them, and the loop bench comes first in the configuration. The last did nothing: signoff starts
  bench runs in an order of its own, and in the clean-clone run of b8be6a5 the loop started 7.5
  minutes after the blocks, tuning and spur runs, under a load of 12 to 14, where its four ring
  fits took 19 minutes. Fix: the spur bench's step runs at nice 10 and its block decks after its
  step runs, so that they leave the loop's start-up its cores (not yet in a whole run). Open: run
  B's probe, which repeats its first 7.7 ns.
- **The ring fit in four runs moved run A.** In the clean-clone run of b8be6a5 the fit's error
  fell from 0.127% to 0.076%, and run A read 6.56 ppm, a step of 48.0 ps and 608 ns against
  16.80 ppm, 51.1 ps and 744 ns, so agree_settle read 19.75% (met narrowly) and agree_peak
  10.05%. Each run now starts its ring afresh at its own current, where the one-run deck
  stepped from the last; which start run A's oscillator should follow is open (T17).

## 10. Loop runs

- **Run A stalled at divider edges.** "Timestep too small" blamed on the bias's npn13G2 at 118
  and 264 ns, each time on a falling edge of the behavioural DIV: a 100 ps step crossed the 60 ps
  edge whole and the converter's keepers could not converge. gmin 1e-11 and rshunt 1e12 only
  moved the stall from 118 to 264 ns. Fix: a 0.6 ns edge in phmux_set (at 200 ps steps the probe
  still stalled, so the step stays at 100 ps).
- **VREG rose to 2.52 V in run A.** The behavioural ring drew no supply current, so the
  regulator, settled at the ring's load in the operating point, overshot. Fix: ring_set draws
  13 times itune from VREG, as ring_hold does.
- **Run A took nearly three times the steps it needed.** With any XSPICE device in a deck ngspice sets
  trtol to 1. Run A reads no C or P, so its logic is the preset codes through kit buffers
  (benches/behav/logic_set.sp): 1466 points for 100 ns against 3900.
- **Band 262 ran 5.6% low in run A at vmid**, against the tuning bench, which put 3.2 GHz there
  with it. The loop pulled Vctrl to 2.0 V, outside its window, and the start error grew to 3.3 ns
  before it turned. The start band was then 272 (ten fine steps up). The difference between the
  tuning bench and the loop came from the unsettled band DAC filter of the operating point (T17,
  below).
- **The step response had not settled 1.2 µs after the step** (run A by hand at tt, 1.2 µs
  before and 1.2 µs after the step). The detector error rose from its lock value of 141 ps (the bleed offset) to
  a peak 112 ps above it and then fell back with a time constant of about 1.3 µs, still 56 ps
  above at the end, so the last 64 cycles read 52 ppm. VREG and Vctrl also drift slowly (10 mV
  and 30 mV over the run) from the operating point towards the run's own. Fix: run A runs 2.6 µs
  after the step. The slow tail itself is a finding for the loop's design (the filter's zero at
  R1·C1 = 348 ns would give a faster one) and goes to the model's comparison.

- **Run A's oscillator drifted through the whole run (T17).** In the third review's run at tt,
  vctrl fell about 15 mV/µs from the first settled cycles to the end, and the settled detector
  error was 125 ps before the step and 195 ps after it. Cause: ngspice reaches the DC part's
  operating point (benches/loop_op.sp) only through its transient fallback, after gmin and source
  stepping fail, and the fallback's 100 µs leave the band DAC's reference filter (rhigh 1.6 MΩ into
  about 17 pF, about 27 µs) and the V-to-I's (about 30 µs) unsettled. At band 272 the band DAC's
  filter output stood 22.8 mV above its input and the V-to-I's 2.7 mV below, and the ring's tune
  current was 383.5 µA against 411.7 µA at the DC point (hand run at tt, schematic). The band
  DAC's current then rose through run A with the filter's time constant, and the loop lowered
  vctrl to follow it. At band 262 the same fallback left 36.8 mV on the filter and 44.6 µA of tune
  current, which is why band 262 ran low. Fix, by hand until the entry on the pump's latch below
  is mended (`make loop-settled`, MEASURE_OPTIONS=--settled-start): benches/measure solves the
  point a second time, Newton starting from the fallback's point with each filter's output at its
  input (.nodeset). It converges without stepping in about 4 s, and the bench refuses a point whose
  filter output lies more than 0.1 mV from its input. Run A then starts at the DC point of a
  preset vctrl near lock, found from the ring fit and the DC part's tune current at two control
  voltages: band 240 and 1.404 V at tt (165 µA plus 0.91 µA a code at vmid against the fit's
  382.9 µA at 3.2 GHz). The loop bench of `signoff run` keeps the fallback's point, band 272 and
  1.4 V, so its run A still drifts. Every run A prints vctrl's drift over its last 64 cycles and
  over the 64 before the step (vctrl_drift_mv_us, vctrl_drift_before_step_mv_us).
  Figures of run A2 (by hand at tt, schematic, oscillator and dividers behavioural, 75 CPU
  minutes): vctrl drifts 0.68 mV/µs over the last 64 cycles (vctrl_drift_mv_us), against about
  −15 mV/µs before, and the band DAC's filter follows its input within 0.03 mV through the run.
  Its step figures are not valid: see the next two entries.
- **Run A2's step fell inside its start transient.** vctrl rose 51 mV/µs over the 64 cycles
  before the step (vctrl_drift_before_step_mv_us), the detector error was 115 ps at 0.97 µs
  against its settled 251 ps, and it reached the settled error only about 1.3 µs after the start.
  So the step figures (step_peak_ps 6.1 ps, step_settle_ns 192 ns, settle_before_step_ps 330 ps,
  step_baseline_shift_ps 192 ps) were taken on a moving baseline, and their agreement with the
  model (52.7 ps and 488 ns, 765% and 154%) compares nothing. Cause: the entry below.
- **Run A started with the pump's UP latch on.** The latch is AC-coupled and may solve in either
  state; the operating point solved it on (gon 2.23 V, goff 3.27 V), so the held vctrl sank
  167 µA, a whole Icp. Run A began with the pump charging vctrl: 1.52 V after one reference
  cycle and 2.13 V after 50 ns, a slip of the detector error through −3.3 ns, and lock only after
  about 1.3 µs. Attempt: the second solve of the operating point guessed the latch in its dump
  state (run A3 by hand at tt, band 240, vctrl 1.404 V). The operating points converged by Newton
  without stepping, the latch in its dump state and 4.4 µA out of the held vctrl (the bleed), but
  run A's probe then found no initial point: with every node held at these values, ngspice's
  gmin, source and transient stepping failed, the bias's npn13G2 receiving NaN in the first
  iteration (10 CPU minutes). Not fixed: the guess was taken out again, so run A starts with the
  latch on as in run A2. Next: hold the latch's nodes alone at the dump state, or let the
  detector's first edges reset it before the loop is judged, and step the reference only after
  the start transient.
- **The ring fit ran past its 20 minutes** (run A1 by hand at tt, eight ngspice runs of several
  benches sharing the machine; an earlier hand run took 8 minutes for the operating point and the
  fit). Not fixed: run A2 took the ring fit of the CI run of 3d1fc13 by hand (`--ring-fit`, as the
  swap series does), which predates the second review's multiplexer rungs on the ring's load.

- **Run B's deck found no operating point.** gmin stepping, source stepping and ngspice's
  transient operating point all failed: twice in about 25 minutes, then in each trial deck by
  hand at tt in 2 to 8 minutes. The trials dropped the initial conditions that the held blocks'
  stand-ins had left on the divider's nets, fed the logic's preset registers as DC levels (d_cosim's
  outputs read zero at the operating point, so the regulator was off and the band at 0), and held
  the counters, the detector or both by their stand-ins; all failed. Likely cause, not
  proven: the ring, the prescaler and the counters have only balanced DC solutions, which Newton
  does not reach in a deck of this size. Fix: run B holds every node of the ring and the divider path at a state they
  reach running (benches/loop_start.sp, benches/counters_start.sp), takes the preset registers as
  DC levels into the logic's kit buffers (C and P still come through d_cosim), and uses the KLU
  solver, whose dynamic gmin stepping then converges in about 2 minutes. With SPARSE the same
  deck was still stepping after 6 minutes.
- **Run B stalled 0.26 ps after its start** (time step 8e-24 s at the ring's swing replica). Its
  ring and divider nodes came from the ring bench at 500 µA while the loop's operating point ran
  the ring at 358 µA, and its counters' nodes from an operating point at other clock levels. Fix:
  benches/loop_start.sp runs at the operating point's tune current and benches/counters_start.sp
  at loop_start's clock levels. The two changes were made together, so which one cured the stall
  is not known.
- **The counters' operating point failed at one polarity of their clock** (pck_n above pck_p at
  the levels that loop_start ends with: gmin, source and transient stepping failed; the other
  polarity converged). Fix: benches/counters_start.sp powers the counters up from zero with every
  source, so ngspice needs no operating point beyond zero.

- **Run B started 0.76 to 1.5 ns off lock** (the hand run above, and the same in the landing's
  CI run). Its divider counted 27.9 and
  27.5 VCO periods in its first and third cycles, against 25.6 on average: the logic's configured
  start clears the modulator, whose pipeline then fills with carries, while run A, whose state run
  B starts from, divides by N.F without the modulator's pattern. Every count matched the logic's
  C and P and every correction had the right sign, with the loop pulling the error back by 30 to
  130 ps a cycle. Not fixed: run B prints the mean detector error of its judged cycles
  (locked_err_ps) beside run A's settled error that it aims to start at (locked_start_err_ps).
- **Run B's first compared error was 6 ps, not run A's 125 ps** (the landing's CI run). The
  script places the reference edges at the source from the probe's first divider edge, and the
  reference's path (50 Ω and the kit input buffer) delays them by about 120 ps, as in run A,
  whose first error is 386 ps for a 500 ps start error. Not fixed: the start is about 120 ps off
  run A's state, small beside the modulator's start above.
- **Run B judged a divider edge whose C and P were not yet known** (the same run). With twelve
  reference cycles the first of the last ten pairs with the third divider edge, and its count
  needs the C and P of the two edges before. Fix: thirteen reference cycles.
- **Two runs of the swap series found no operating point** (by hand at tt with the commands of
  make loop-swaps: run A with one block behavioural). With the band DAC's or the V-to-I's
  stand-in, gmin, source and transient stepping of the loop's operating point failed. Not fixed: the swap series stands
  in signoff/pending. The other eight runs locked (README, "Swap series").
- **A loop with every block behavioural lost lock at its start** (a trial by hand at tt, the
  settling run's stand-ins and every other block behavioural). The behavioural divider made an
  edge at time zero, which set the behavioural detector's DN until the first reference edge
  7.8 ns later, and Vctrl fell to 0.6 V before the loop turned. Not fixed: the swap series runs
  from run A, one block behavioural at a time, where the detector is on transistors or sees no
  such edge.

## 11. Tuning and divider-step benches

- **The tuning bench's DC sweep failed at tt, 125 °C** ("Transient op failed" at band 9). The
  nested sweep restarted every inner sweep from a fresh junction initialisation, and each band
  change swung the DAC's level shifters through volts in the first Newton iterations, which the
  ring's npn13G2 did not survive. Fix: one flat sweep in band order with Vctrl rising in even
  bands and falling in odd ones, and a hold of itune and VREG that acts only in the step where
  the code changes (zero current and zero conductance at every measured point). Every measured
  point is checked against its code and Vctrl, and each transient's itune against the sweep.
- **fine_lsb_pct is 0.52–0.57% at every corner** (tuning bench, band 0), against the band DAC's
  budget of under 0.5%. Over the bands that serve 2.0–3.2 GHz it is 0.28–0.46%. Open: the fine
  LSB is a fixed current, so it is the largest share of frequency in the lowest band.
- **Kvco at the band nearest 3.2 GHz spans 176–484 MHz/V over the corners** (tuning bench),
  against 300 MHz/V ±12%. The ring's MHz/µA and the V-to-I's Gm move together. Open, for the
  bandwidth rows.
- **A band-code step takes over 10 ns to settle** (tuning bench, trial at tt, 125 °C: band 0 to
  31 reached 364 of 645 µA in 10 ns); the DAC's level shifters run on about 5 µA. Open, for band
  search.
- **The divider-step bench counted 57 false step errors at each frequency.** ngspice's
  `compose` read the typed step list "1 -1" as 1 − 1, so the list was 41 entries long. Fix: the
  step is computed from the pointer sequence.
- **Icarus through d_cosim reported time reversal.** The sequencer's output delay of 1 ps was
  shorter than the time step, so d_cosim cut the step back behind Icarus's time. Fix: a 10 ps
  delay in d_cosim and the logic's 0.5 ns kept in the sequencer.
- **The divider-step bench takes about an hour a frequency** (tt: 59.6 and 60.6 minutes side by
  side, about 8000 equations, 80% of each step in device loading). The 64 transitions need 64
  divider periods at each frequency at T/50, so the bench's minutes are 70. Its tune currents
  hold 2.0 and 3.2 GHz at tt only (at slow the "3.2 GHz" run ran at 2.59 GHz), so it runs at tt
  alone until they come from the ring bench at each corner.
- **The settled detector error moved by 51 ps across the run** (run A by hand at tt, 1.0 µs
  before and 2.6 µs after the step; 72 ps in the landing's `.ci/run`): from 141 ps before the step to 191 ps at the end, while VREG and Vctrl
  drift from the operating point. Measured against the error before the step, the response never
  came within 10% of the step, and the bench stopped. Fix: the step is measured against the
  settled error (the mean of the run's last 32 cycles), which must be reached, and held within
  10% of the step, before those cycles. The shift is printed (step_baseline_shift_ps). Open: the
  drift itself, which a start nearer the run's own steady state would remove.

- **The tuning bench on the IP's own references found no operating point** (T2; attempts by hand
  at tt, 125 °C, schematic). With blocks/bias.sp and blocks/ldo.sp in the deck in place of the
  20 µA and VREG stand-ins, the first DC point failed dynamic and true gmin stepping and source
  stepping, and the transient operating point stopped ("timestep too small") once the ring
  oscillated; each failure took 3 to 6 CPU minutes. Attempt 1: the same with the code-change holds
  active at the first point (itune and VREG held): failed alike. Attempt 2: a node set of every
  node from converged parts (bias, regulator, band DAC and V-to-I solved with the ring held by
  benches/behav/ring_hold.sp, the DAC's filter node set to its diode's voltage; the ring and the
  phase buffers from the stand-in deck): failed alike. Attempt 3: 300 Newton iterations, a 1 TΩ
  shunt on every node, or the KLU solver: failed alike. Bisection: the bias with the stand-in
  VREG solves (dynamic gmin stepping, 6 s), and so does the regulator with a stand-in vbg; the
  bias feeding the regulator's vbg, with the ring in the deck, does not. Without the ring the two
  solve directly in 2 s. The DC part with the ring held solves only through the transient
  operating point, which leaves the DAC's reference filter unsettled (pg 0.55 V from its diode)
  unless pg is set. Cause: open. Every transient of the bench needs its own operating point too,
  so a start through a supply ramp in the DC sweep alone would not be enough. Open: the bench
  keeps its stand-ins (pending tuning-bench-ldo), and the slow and fast figures are not the IP's.
- **A fourth attempt at the tuning bench on the IP's own references** (T2; hand runs,
  schematic). The failures came first, each at tt, 125 °C in 1.7 to 12.1 CPU minutes. With the
  bias and the regulator in the deck, the first Newton pass met NaN in a self-heating device
  ("the temperature limiting function received NaN"), and gmin stepping, source stepping and
  the transient operating point did not recover (4.3 CPU minutes). The same failure came with a
  differential hold on the ring's four outputs (5.0), with the transient operating point alone
  from rest (3.0), with the ring replaced by its DC load (2.7), and with phmux's bias and
  buffers replaced by a sink and the ring kept (8.6). A node set of every node from a converged
  first solve and the ring's own point failed alike, with 40 or 300 Newton iterations (12.1 and
  9.8). The first solve itself (benches/tuning_op.sp: bias, regulator, band DAC and V-to-I, the
  ring by its DC load) met the NaN while phmux's bias was in it, on the bias's ib_phmux (1.7) or
  on a 20 µA stand-in (5.8). With phmux's bias on a diode sink it solved at tt, 125 °C through
  the transient operating point with both reference filters settled (pg 17 µV from pd): VREG
  2.1986 V, vmid 1.3992 V, vbg 1.1993 V, itune 146.9 µA at band 0 and 0.9 V. At slow, 125 °C
  and fast, −40 °C it solved in seconds by gmin stepping.
- **Fix of the fourth attempt: holds from the first solve** (T2). Every node of the bias and of
  the regulator is held to the first solve through a conductance in the sweep's first steps
  (benches/measure writes the holds). The bias stays held through 1e6 S in each code change,
  where its point is the same at every band, and the regulator goes free there. Each transient's
  operating point holds the bias at the first solve and the regulator at the sweep's point of its
  band and Vctrl, and every hold lets go at the first time step. No hold is active at a measured
  point. Released in one sweep step, the deck ran through at tt, 125 °C (15.1 CPU minutes
  without the first solve's 4.5) and at slow, 125 °C (19.3 CPU minutes), but at fast, −40 °C the
  release step failed (7.2 CPU minutes). With the release over five steps, from 1e6 S to 0.01 S
  by factors of 100, the held steps solved at fast, −40 °C (true gmin stepping at the first),
  but the last release to no hold failed again at the first measured point, in phmux's bias
  (8.4 CPU minutes). At tt, −40 °C the five-step release held, but the sweep failed at
  vstep 7.375, where the bias lets go after the code change into band 7 (17.4 CPU minutes).
  The figures against the stand-in deck's: at tt, 125 °C f_min_ghz 1.144
  (1.170), f_max_ghz 4.119 (4.174), f_vmid_low_ghz 1.321 (1.350), f_vmid_high_ghz 4.018
  (4.074), band_overlap_min_pct 66.8 (66.3), fine_lsb_pct 0.531 (0.532), kvco_mhz_v 246.6.
  At slow, 125 °C f_min_ghz 0.942, f_max_ghz 3.416, f_vmid_low_ghz 1.095, f_vmid_high_ghz
  3.336, band_overlap_min_pct 66.6, fine_lsb_pct 0.546, kvco_mhz_v 176.4. Open: the bench
  keeps its stand-ins, because the locked rows met at fast, −40 °C would go unmeasured, and a
  run on the IP's references takes 15 to 20 CPU minutes against the bench's 8 (24 to 28 of its
  operating points need dynamic gmin stepping). The deck is in commits c385811 and 21dd1a6.
  Next: the release at fast, −40 °C with phmux's bias in the first solve, which needs that
  solve to pass the NaN first.
- **One hold source with an enable factor broke the first operating point** (tuning bench, tt,
  125 °C, ideal references): 1e6·v(hen)·(hold windows)·(v(itr) − 1.0), zero at the point, failed
  gmin stepping where the same hold without the factor solved in 5 s. Fix in the deck of the
  next note: the boundary sweep's second hold is a source of its own, and the carry transients
  hold vstep at f = 3/8, outside every hold window, and step the code through a pulse.
- **The carry from code 255 to 256 dips itune by about half for longer than 17 ns** (T10; hand
  run at tt, 125 °C, schematic, ideal references, vctrl on the loop filter): itune fell from
  397 µA before the carry to 205 µA averaged over 4 to 10 ns after it, 167 µA at its least
  (12 ns after) and 215 µA averaged over 12 to 17 ns after, where one LSB more was due. The
  coarse bits' level shifters pull their switch gates up through a mirrored 5 µA whatever the
  bit's switch copies (up to 16), so b0 to b7 steer out in a few nanoseconds while b8 steers in
  over tens. Attempt 1: every shifter device scaled by the bit's switch copies: the tuning
  bench's operating point at band 8 failed (tt, 125 °C) and the DC sweep failed at band 0 at
  −40 °C. Attempt 2: only the pull-up and pull-down of the switch gates (xp2, xn2) scaled: band 8
  solved, but the DC sweep at −40 °C still failed at band 0, vmid, where the unchanged DAC
  solves. Open: the DAC keeps its shifters, and the tuning bench prints the carries' time error
  (carry_time_error_ps) for the next issue's model. Next: 31 equal segments of 16 units on a
  fine bit's shifter each, or a node set of the shifters' nodes in the bench.
- **The tuning deck with the boundary sweep and the carry transients lost its operating points
  at −40 °C** (hand runs, tt, schematic, ideal references). The deck added a second DC sweep
  (codes 16c + 15 and 16c + 16 at vmid for every coarse boundary), five transients across the
  carries with vctrl on blocks/lpf.sp, and pulse-driven code sources. At 125 °C it ran through
  in 10.1 CPU minutes: least step across a coarse boundary 4.23 MHz (boundary 30, 0.90 µA of
  itune), time errors 331, 1033, 2712, 3833 and 1173 ps at the carries from 15, 63, 127, 255 and
  383, and the locked rows' figures equal to the unchanged deck's (f_vmid_high_ghz 4.0746). At
  −40 °C attempt 1 (the coarse code and the fine flag as B-source nodes of their own) failed the
  transient operating point at band 23 (7.1 CPU minutes), and attempt 2 (every bit a step
  function of the sources alone, which solved that point alone in 4 s) failed the boundary sweep
  at its code change to 415 (9.4 CPU minutes). Open: the bench keeps its earlier deck, so that
  the locked rows stay measured, and the boundary row and the carry figure are pending
  (tuning-coarse-step, banddac-carry). The deck of attempt 2 is in commit 42659b7, with the
  fault patch banddac_mirror (the MSB's array 224 units, not 256): on a copy with it, the deck
  read −167.9 MHz for the least boundary step at tt, 125 °C (11.4 CPU minutes).
- **The divider-step bench ran 64 to 100 CPU minutes a frequency, at tt alone (T9).** Each of
  the 64 transitions took a whole counter cycle of C = 16 or 26 ring periods, and the tune
  currents were tt constants. Fix: benches/spur_steps.sp runs the ring, the multiplexer with its
  ladder and select register, the prescaler (modulus held) and both converters, with the
  terminal count and the P shadow from a bench driver (benches/steps_seq.v through d_cosim and
  kit buffers, clocked by the counters' own converter on pck) every 2 prescaler periods, 4 ring
  periods; a period then holds 4T and the pointer's move, with no wrap. The tune currents for
  2.0 and 3.2 GHz come from a secant search on the ring with its phmux loads at the run's corner
  (benches/spur_tune.sp, about 1.3 CPU minutes). The output buffer's CMOS stages are left out
  and its input stands as phmux's own follower stand-in (d3x).
- **The first short step run never started its sequence** (tt, 3.2 GHz, 14 CPU minutes to its
  stop time). d_cosim lists an input vector's high bit first, and the deck gave the driver's
  clock to its sequence bit. Fix: the ports in d_cosim's order.
- **The short step run spends its first 22 to 35 ns in start-up.** The ring runs from 3 ns,
  but the prescaler leaves its balanced start only at about 22 ns (pck 2 mV at 15 ns, growing
  about twofold a nanosecond), so about a sixth of each run's time points come before the first
  judged edge. Tried, without effect on the prescaler: an initial condition on the ring's
  outputs, initial conditions on the prescaler's first flop, a 1 ns pulse on mc through a kit
  buffer at 11 and at 13 ns, and the swing loop's nodes preset (that run stopped after 14 time
  points). A run with the tstop of a 12 ns start-up stopped at transition 57 and was repeated
  with tstop bounding 45 ns of start-up. Open: a start from a running state.
- **One 3.2 GHz period came a whole ring period short** (tt, 15.9 CPU minutes a run). With a
  reload every 4 ring periods and two warm-up edges, transition 5 (P 2 to 0) read −316 ps and
  every other transition within 3.9 ps; with a reload every 6 and three warm-up edges,
  transition 1 (P 0 to 0) read −314 ps and every other within 3.4 ps. Both fell within about
  6 ns of the prescaler's start, while its output still grows, where the ladder's first hop
  (rtc on pck to r4 on φ4) has about 40 ps to spare at 3.2 GHz (T3); the IP's shortest count is
  13 T. Fix: eight warm-up edges, and a reload every 6 ring periods at 3.2 GHz (4 at 2.0 GHz,
  where every transition held within 5.7 ps after three warm-up edges).
- **The 3.2 GHz step run's sequence came one edge out of line** (tt, reload every 6 ring
  periods, eight warm-up edges, 19 CPU minutes). The deck took as the sequence's first edge the
  first divider edge after the driver's mark, which rises about 150 ps after the driver's
  reload. The edge that carries the sequence's first P fell 10.5 ps before that mark crossing
  (39.6475 against 39.658 ns, read in the repeated run below), so the deck read edge n with the
  pointer of edge n + 1, 63 of 63 transitions read as errors, and the run ran past its stop
  before the 64th. At tt and slow, 2.0 GHz, and at slow, 3.2 GHz, the divider's edges fell 0.1
  to 0.3 ns after the mark, so those runs were in line. Fix: the deck no longer takes the first
  edge by the mark's timing. From one reload before the mark it reads each divider edge's
  pointer from the select register (q0 to q2 at rung r2's next fall, where the register has held
  that pointer longest). The first edge with a nonzero pointer carries the sequence's first
  nonzero entry (its third edge, or its second in the phase-error sequence), which places the
  sequence's first edge. A nonzero pointer other than that entry, or one too early, stops the
  run unmeasured. The driver's stop
  comes one reload after the last judged edge. The repeated tt run took the edge at 39.6475 ns
  as the first, and its 64 transitions at 3.2 GHz lay within 3.35 ps, as the earlier run's log
  had given when read one edge later.
- **Two step runs side by side counted the first's CPU minutes again in the second's** (tt,
  hand run of the spur bench with --steps-only). Each run's CPU minutes came from the bench
  process's children's usage before and after its ngspice, which takes in every child that ends
  in between, so the 3.2 GHz run read 29.98 CPU minutes, of which 13.6 were the 2.0 GHz run's.
  Fix: each step run in a forked process of its own, whose children are its own ngspice alone.
  The repeated slow run read 12.1 and 16.55 CPU minutes.
- **The short step runs at tt, slow and fast** (hand runs of the spur bench with --steps-only,
  schematic, the select register's alignment above). tt: tune currents 226.7 and 394.3 µA, ring
  1.9757 and 3.1771 GHz, 0 errors of 128, largest error 2.02 and 3.35 ps, select margin 318.0
  and 215.8 ps; CPU minutes 1.24 for the tune search, 13.6 at 2.0 GHz and about 16.4 at 3.2 GHz
  (29.98 less the 2.0 GHz run's 13.6, by the note above). slow: 286.6 and 523.7 µA, ring 1.9792
  and 3.1698 GHz, 0 errors of 128, largest 4.76 and 4.50 ps, select margin 349.4 and 243.7 ps;
  2.81, 12.1 and 16.55 CPU minutes. fast: 194.3 and 317.5 µA, ring 1.9593 and 3.1611 GHz, no
  error in either run (largest 1.77 and 1.87 ps), select margin 294.1 and 194.9 ps; 2.1, about
  18.0 and about 21.5 CPU minutes (the two runs' wall minutes, as their ngspice ran at one CPU
  each), 41.6 in all, over the about 35 a corner that CI's time leaves the spur bench besides
  the shared block decks. The fast figures are not judged, by the next note.
- **At fast the 2.0 GHz step run's ring ran 2.03% slow** (hand run above). The tune search
  (benches/spur_tune.sp: the ring with its twelve phase buffers, from its operating point, over
  the 5 ns after it) put 2.000 GHz at 194.3 µA, but in the step run the same current gave 1.9593
  GHz over the judged edges, and the bench refuses a ring outside 2% of its frequency, so it
  prints no step figure at fast. The step run's ring is slower at every corner (tt 1.2%, slow
  1.0%, fast 2.0% at 2.0 GHz; 0.7%, 0.9% and 1.2% at 3.2 GHz) and speeds up slowly across the
  run (its last periods shorter than its first by 3640 ppm at fast, 2.0 GHz, 1422 ppm at fast,
  3.2 GHz, and 215 to 768 ppm at tt and slow). Cause: the step run's start. The same ring and
  loads as the tune search's, started as the step run starts (supplies and tune current ramped
  from zero in 2 ns under uic, the swing reference preset to −0.46 V; benches/spur_start.sp by
  hand, --start-check), ran at 1.9552 and 3.1582 GHz at fast and 1.9734 and 3.1762 GHz at tt
  over 35 to 45 ns, within 0.12% of the step runs' first periods there (1.9545, 3.1594, 1.9756
  and 3.1759 GHz), so the multiplexer, prescaler and converters behind the phase buffers do not
  move it. Those runs took 2.11, 0.77 and 1.33 CPU minutes at fast and 1.8, 0.58 and 0.99 at tt
  (tune search, 2.0 and 3.2 GHz). Open: a tune search that ends on the step run's start, for
  example one correction at each frequency on benches/spur_start.sp with the slope of the search
  from the operating point, then tt, slow and fast again. It would add about 2 to 4 CPU minutes
  a corner, and fast is already over its 35.
- **Attempt: tune currents corrected on the ring from the step run's start** (fast and tt, hand
  runs of the spur bench with --steps-only --start-tune, schematic). After the search from the
  operating point, each current is corrected by secant steps on benches/spur_start.sp, from the
  search's last slope, to within 0.2% over 35 to 45 ns. At fast it moved 194.3 to 198.5 µA
  (1.9552 to 1.9992 GHz) and 317.5 to 322.0 µA (3.1582 to 3.1977 GHz), in two runs each. The
  step runs then ran the ring at 2.0028 and 3.2009 GHz with no error of 128 (largest 1.74 and
  1.94 ps) and a select margin of 288.2 and 193.0 ps. CPU minutes: 8.74 for both searches (about
  6.6 of them the four runs from the start, two of which repeat the currents of the search from
  the operating point), 18.18 and 22.86 for the step runs, 49.8 in all, against about 35. At tt
  the same search moved 226.7 to 230.0 µA and 394.3 to 398.1 µA, and the step runs ran the ring
  at 2.0024 and 3.2008 GHz with no error of 128 (largest 1.54 and 3.27 ps) and a select margin
  of 314.5 and 214.5 ps, in 6.18, 13.59 and 16.74 CPU minutes (36.5 in all). Not the bench's
  default: slow has not run with it, and at fast it is further over the CPU minutes. Next: one
  correction run a frequency, without the repeated runs, and a shorter start of the step runs,
  then tt, slow and fast with it.
- **At slow, 3.2 GHz, four transitions missed T/16 once the ring ran at 3.2 GHz** (hand run of
  the spur bench at slow with the corrected tune currents, schematic). The search moved 286.6 to
  289.5 µA and 523.7 to 529.5 µA (1.9999 and 3.1998 GHz from the start). The step runs ran the
  ring at 1.9958 and 3.1949 GHz. At 2.0 GHz every transition held (largest 5.2 ps, select margin
  347.2 ps). At 3.2 GHz four of 64 missed: 4 to 1 by −30.0 ps, 1 to 5 by +26.5 ps, 4 to 3 by
  −27.4 ps and 7 to 0 by +33.8 ps, against 19.5 ps (select margin 242.4 ps). The first three come
  as pairs of opposite sign, one divider edge out of place by about 28 ps. At the search's own
  current (3.1698 GHz) the same deck held every transition. CPU minutes: 8.44 for both searches,
  11.56 and 15.48 for the step runs. The corrected search is now the bench's default, since the
  row holds the divider at 2.0 and 3.2 GHz, not at a ring up to 2% slow. Open: the cause at slow,
  3.2 GHz (row divider_steps pending).
- **At slow and fast the spur bench's step figures were not judged** (clean-clone run of b8be6a5).
  The bench exited 1 after its step figures there, since the model's half does not run at those
  corners, and signoff judges no figure of a run that exits 1, so divider_steps read no value at
  fast, where its figure was 0. Fix: the bench ends there with exit 0 after its step figures, and
  the spur rows fail on their missing lines (not yet in a whole run).
- **The swapped-taps fault, by hand** (review T9). With the taps φ0 and φ1 swapped into the
  multiplexer (tests/faults/swapped_taps.patch), the phase-error runs' edge delays at tt gave the
  model's frac_spur_dbc −20.4 dBc (model on schematic phase-error runs, by hand).


## 12. Phase multiplexer and counters (second review)

- **A bench deck whose title line had no comment star crashed ngspice** ("malloc: can't
  allocate -8 bytes", phmux_power by hand). The hand runner drops a deck's first line only when
  it starts with `*`, so the title `phmux_power` stayed in the deck and ngspice read it as a
  coupled-line (P) element. Fix: every deck's title line starts with `*`.
- **The band DAC's and the V-to-I's filtered references cannot settle in a divider transient**
  (25–35 µs time constants against a run of a few hundred nanoseconds), and ngspice finds no
  Newton operating point for the whole divider path. Fix: the search divider run takes both
  filtered nodes from a separate operating point of the two blocks alone at the same codes
  (benches/search_op.sp) and starts from them under uic, the DAC's node 2.2 V under its level so
  that the VREG ramp lifts it through its cmim.
- **The multiplexer draws 11.8 mA from VDDA** (phmux_power, tt), against a first cut of 7 mA
  (8.6 mA before the second review). The twelve dummy clock loads of stages 1 and 3 take
  2.4 mA and their two clock followers 0.6 mA; each dummy copies a ladder latch's clock pair at
  its 200 µA, since a clock pair's input capacitance follows its current. Open, for the power
  row.
- **The divider run at the fastest search setting counted 33 errors in 33 cycles** (tt, by hand,
  32 minutes). It also read the ring at 11.2 GHz over 200 rising ph0 crossings, against about
  4.5 GHz expected from 630 µA of itune, so either ph0 crosses zero more than once a period at
  this current or the ring runs in another mode. The cause is not isolated, and the search_divider
  row stays open. The run also takes about ten times the three minutes set for it.
- **The divider run at the fastest search setting judged a ring that never started** (review
  T3). Under uic the deck started the band DAC's filtered gate 2.2 V under its level, the DAC
  never came up, itune sat at 0.6–0.7 V, ph0 swung under 10 mV, and the 11.2 GHz and the 33
  errors were zero crossings of noise. Fix: the run starts from the DC part's operating point at
  the search codes, with the bias and the regulator on transistors (benches/search_op.sp), and
  from a running ring and divider path at that tune current and powered-up counters (run B's
  benches/loop_start.sp and benches/counters_start.sp), every node held through .ic without
  uic. The deck refuses to count unless ph0's differential amplitude is at least 0.25 V and the
  ring runs within 0.95–1.10 of the tuning bench's f_vmid_high_ghz at that temperature, over two
  divider cycles before the judged ones, and unless every judged cycle keeps that amplitude. In
  the first 12 ns of its runs at tt the ring ran at 4.89 GHz with 0.31 V at −40 °C and at
  4.05 GHz with 0.34 V at 125 °C, on 633 and 617 µA of itune.
- **ngspice's transient operating point left the band DAC's gate 65 mV off its diode**
  (search_op at tt, −40 °C, 100 µs of transient op): itune read 476 µA, against 633 µA once
  settled, because the DAC's and the V-to-I's 27–30 µs filters had run only about three time
  constants. Fix: the transient op runs 400 µs, and benches/measure refuses an operating point
  whose filter nodes are more than 1 mV off their sources. With a 50 ns step it failed
  ("timestep too small"). At 125 °C Newton converged without the fallback. The loop's operating
  point (benches/loop_op.sp) uses the same 100 µs fallback and is not checked this way.
- **A measure on v(ph0_p,ph0_n) found no vector** (the same runs): ngspice's meas takes no
  differential pair. Fix: the difference is a vector made before each measure.
- **The divider run takes about 60 to 90 CPU minutes a temperature at tt** (runs by hand with
  `--search-at`). With the ring running, the deck advances 9 time points a CPU
  second at −40 °C and 14 at 125 °C at T/55 (partial runs below, 25 CPU minutes each), against 44
  with the dead ring of the first run, and needs about 50 000 points for 34 divider cycles. The runs at −40 and 125 °C were stopped by the bench's
  60-minute time-out after 47 and 52 CPU minutes of the deck, before they wrote their data. The
  partial runs below were stopped by hand after 25 CPU minutes of the deck, at 52 and 92 ns.
  Fix: the deck writes its saved nodes every 20 ns, and the tuning bench runs it only when
  asked (make search-divider, time-out 150 minutes), since one run is well over the 30 CPU
  minutes a bench run may take. Open: no honest shortening was found, since every block on the
  divider path and the ring's loads stay on transistors; the run stays by hand.
- **The counters' modulus loop counts 14 prescaler periods instead of 13 at −40 °C** (the run at
  tt, −40 °C, ring 4.89 GHz, partial: its saved nodes to 52 ns, six divider cycles, schematic).
  TC came every 28 ring periods (5.73 ns) while the prescaler divided by 2 throughout (mc low),
  and DIVCLK counted 27 and then 28 ring periods in each cycle, against 26. TC rose 285 ps after
  pck's rising crossing, 124 ps before the next one (a 409 ps prescaler period). At
  125 °C (ring 4.04 GHz, partial to 92 ns, schematic) TC rose 318 ps after pck, 177 ps before
  the next, and all thirteen cycles counted 26. Not fixed here (no block was changed in this
  task): the program counter's reload does not fit in 2T at the fastest search frequency at
  −40 °C, where the architecture budgets 75% of 2T, and the search_divider row stays open.
- **The ladder's first hop sits within 12 ps of its capturing edge** (the same two runs). rtc
  crossed 1–8.3 ps before the fall of c0 that clocks r4's master at −40 °C and 0.2–11.5 ps
  before it at 125 °C, settling to the larger figure, against the flop's 22 ps of setup. r4's
  master took the data only in its next transparent phase, one period later, the same in every
  cycle. The count is right while that holds, but a shift of about 10 ps moves DIVCLK by one
  ring period. This is the T/2 less about 115 ps of clock paths of review T3 (124 ps of half
  period at 4.04 GHz). Not fixed here: a rung r0x on φ0's buffer between rtc and r4
  (architecture, section 1) is for a later change of blocks/phmux.sp.
- **Fourth attempt at search_divider, not landed** (schematic, by hand). Three changes were
  tried together. The counters decoded the reload over two periods (single gates find the state
  two shifts before 01010, into flops on ck, and two levels of nands feed the ld flop), and a
  deck of the prescaler and counters on a bench clock (C = 26) then counted 25.93 to 26.03 ring
  periods a cycle at tt, −40 °C (4.9 GHz), at fast, −40 °C (5.9 GHz) and at slow, 125 °C
  (3.6 GHz), against 28 before, with the decode ready 164 to 168 ps before its clock. A retimer
  rtd took tc on pck delayed by about 90 ps, because tc reached the multiplexer about 400 ps
  after pck against a 414 ps prescaler period at 4.83 GHz. A rung r0x on φ0 sat between rtc and
  r4, with the ladder and every dummy at 150 µA, and the multiplexer then drew 11.93 mA at tt.
  The divider deck at tt, −40 °C took 83 CPU minutes after a 14-minute start, found the ring at
  4.848 GHz with 0.309 V of swing, and refused to count, since its two skipped start edges came
  3.9 ring periods apart. Read from its saved nodes (not a bench figure), the next 32 cycles
  each counted 26 ring periods, and the least hop margin was 25.4 ps, the final flop's setup on
  φ0. At slow, 125 °C the start first failed because the search start's stand-ins held the
  prescaler's bias under its diode. These changes move the divider's latency by about a
  prescaler period, which run B, the divider-step run and the select register's timing (S4) were
  not run against, so they are not landed. Open: those runs, the final flop's setup at fast,
  −40 °C, and a deck short enough for a CI run (34 cycles need about 24 000 time points).


## 13. Blocks bench (benches/blocks.py)

- **The ring fit stopped at "no such function as sum".** ngspice's control language has no
  sum(). Fix: the least-squares sums of blocks_tune are six times mean().
- **The impulse sensitivity came out in steps of 0.017.** Each kick's phase shift was first the
  difference of two absolute edge times near 40 ns, and meas reports a time to seven digits
  (10 fs there). Fix: each shift is a trig/targ interval of five ring cycles less the same
  interval of the unkicked run, which meas reports to 1 fs (steps of 0.0017 in the ISF).
- **The ring's node noise run stopped at once.** ngspice's noise analysis needs an AC value on
  its input source, even where only the output noise is read. Fix: ac 1 on each noise deck's
  input source.
- **The edge run looked for its edges in the wrong place.** Its first divider edge comes at
  0.17 ns, a start-up glitch, and the ring runs 40% slow for its first 6 ns; a period taken
  there put the nine-edge window 20 ns early. Fix: the period is taken in the run's last 4 ns.
- **The pump's UP current read zero.** With UP high from the first time point, the UP switch
  latch stayed in the dump state that its initial condition sets. Fix: UP rises at 20 ns.
- **The V-to-I's noise run found the block off.** From zero, the operating point that ngspice
  returned held ib at 3.1 V and the filtered tail line at 1e13 V, so the output noise was
  1e-31 A²/Hz. Fix: a nodeset of both nodes at 0.9 V; the block then sources its 40 µA.
- **The edge run's first frequency trim found too few ring edges.** The ring speeds up over its
  first 20 ns (the swing reference settling from its start), so a trim at 12 ns saw it near
  2 GHz. Fix: the trims come at 25 and 35 ns, and the nine edges must start after 40 ns.
- **The edge runs take about 10 minutes each** (tt, 3.2 GHz: 90 ns of ring, multiplexer,
  prescaler, counters and converter at T/50, 9.5 to 10.6 minutes on the shared machine). The
  blocks bench's 10 minutes a corner is not met while they run beside the other decks and
  other benches. Open.
- **The blocks bench stopped at the detector deck's time-out** (tt, two decks at a time: the
  window bench's four detectors ran past 11 minutes while every other deck had finished). Fix:
  the two windows in two decks of two detectors each (3.5 and 5.0 minutes at tt), with the same
  figures as the single deck (reset pulse 614 ps, windows 795 ps and 1.96 ns).
- **The 2.0 GHz edge run ends at 2.07 GHz.** The ring still speeds up after its trims at 25 and
  35 ns (3.4% at 2.0 GHz, 0.1% at 3.2 GHz), so its delays belong to 2.07 GHz. Open.
- **The ring's node noise held the ring's own loop gain.** The noise run shorted only ph0_p for
  AC, at the ring's balanced DC point, and took the white value at 100 MHz, the top of the grid,
  where the table rises. The ring still closed its loop through ph0_n and the other stages, so
  the one node's current held the other stages' noise amplified around the ring, and the model
  multiplies it by eight nodes. The deck gave 1.33e-21 A²/Hz white and 1.42e-18 A²/Hz at 1 kHz,
  and the loop model at tt gave 13.1 ps of jitter against the 8 ps row, 11.8 ps of it from the
  ring. Fix: the noise run holds all eight outputs through noiseless holds at sixteen bias
  points of one cycle, the outputs' voltages of the unkicked transient, so that no loop gain
  remains. The table is the mean of the sixteen densities, and the white value is its least
  point. At 10 MHz ph0_p's noise runs from 7.6e-23 A²/Hz, with its side of stage 0 off, to
  7.5e-22 A²/Hz, with that side carrying the whole tail. The mean table holds 4.2e-22 A²/Hz white
  and 6.6e-19 A²/Hz at 1 kHz. The impulse sensitivity is unchanged within its scatter (Γrms 0.339
  before, 0.341 after).
  The blocks bench at tt (schematic parameters, only the ring's keys changed) then gives 8.83 ps
  at N.F = 16.1, 0.83 ps over the row. The ring sets 6.67 ps of it, the regulator 4.17 ps, the
  band DAC 2.76 ps and R1 with the V-to-I 2.69 ps. The fallback mode gives 9.77 ps against its
  15 ps row, and the supply ripple row moves from 2.72 to 2.71 ps. The model adds the eight
  nodes' noise as independent sources, while the noise of the swing loop's vbp and of the shared
  itune line reaches every stage together. The deck does not separate those parts yet. Open.
- **Third attempt at the jitter row: the ring's noise by point and its shared lines apart.** The
  model weighed the cycle's mean node noise by Γrms² (white) and the ISF's mean squared
  (flicker), as if the noise were stationary, and the node's noise held the noise of vbp and
  itune, counted eight times as independent node noise. Fix: the noise runs sit at the ISF's own
  twenty points (the kicks' instants) with vbp and itune held as well, and the deck prints each
  point's white and flicker density. The model takes the cycle's mean of Γ²·S_white and
  (mean of Γ·√S_flicker)² (effective ISF, Hajimiri and Lee, "A general theory of phase noise in
  electrical oscillators", cyclostationary sources). The lines' own noise (vbp with itune held,
  and itune) goes through their measured df/dV as a frequency modulation, a new source
  ring_lines. With the lines held, the node's mean noise fell from 4.2e-22 to 1.4e-22 A²/Hz white
  and from 6.6e-19 to 1.6e-19 A²/Hz at 1 kHz. Each point's white density runs from 6.7e-23 to
  2.4e-22 A²/Hz. vbp moved 3.0 mV for ±1 µA, so df/dV(vbp) is −5.5 GHz/V, and df/dV(itune) is
  12.0 GHz/V. vbp's noise is 4.8e-13 V²/Hz at 1 kHz and 2.5e-16 V²/Hz near 10 MHz. A check run
  of the ring deck alone with ±3 µA into vbp gave −5.4 GHz/V, and the lines' noise taken at bias
  point 10 equalled that at point 0 to six digits. The blocks
  bench at tt (schematic parameters, model, with the regulator's reference filter of section 5)
  gives 8.73 ps at N.F = 16.755 against the 8 ps row. The ring's own nodes set 4.17 ps (6.67 ps
  before) and its shared lines 6.23 ps, 5.75 ps of that from vbp and the rest from itune. The
  coherent count is the larger one, so the ring's share rose from 6.67 to 7.49 ps. The swing
  loop's noise on vbp now sets the largest single part of the miss, and the ring circuit was
  left as it is. The tail's noise still reaches ph0_p and ph0_n as two independent node sources,
  although it is one source split between them. Open.
- **The loop bench stopped at the model's step in CI** (clean clone of b2f3ad4). The driver passed
  run A's figures to fracn_model quoted, as Python's repr of their text, and the tool's number
  parser threw past its error handling. Fix: the figures go as printed, and the tool refuses a
  garbled number with its usage line (test model_cli_garbled_option).
- **The model's parameters stand at tt alone.** The blocks bench refuses slow and fast, because
  three decks hold tt settings: blocks_edge starts the ring at tt's 231 and 400 µA and trims it
  with tt's 7.1 MHz/µA, blocks_ring trims to 3.2 GHz in one step with the same gain, and
  blocks_ripple holds the divider lag that locks at tt. The spur bench no longer runs
  blocks_edge: its own step runs give each pointer's edge delay at the corner's searched tune
  currents (spur bench by hand at tt: 149.5 to 151.2 ps at 2.0 GHz, schematic; the edge deck gave
  149.0 to 150.7 ps in a loop-bench run at tt on the main branch). It
  runs every other deck at its corner, but these were not run at slow and fast by hand, so
  frac_spur_corners and ref_spur stay open there; the ripple deck's lag stays tt's until the
  pump's pulse bench replaces it.

## 14. Loop model

Each fault below was found on the parameter file of the blocks bench at tt (schematic), and each
fix has a test that would have caught it.

- The model's step overshoot was 290 ps against run A's 48 ps. Cause: the step's time was the
  moment the model ordered it, so the last reference edge before the step, still 10 ps from the
  settled value, was taken as the first zero crossing and the whole step scored as overshoot.
  Fix: the step's time is the first delayed reference edge, as the transistor bench takes it
  (52.7 ps after).
- The spur sweep stopped with "the runs with and without edge errors are not aligned". Cause:
  the run without edge errors started afresh and could reach LOCK on another reference cycle.
  Fix: both runs share the start-up, and the edge errors are dropped at LOCK.
- ripple_dj_ps read 0. Cause: the ring's supply sensitivity is negative and the deviation was
  lost in a maximum. Fix: its magnitude. The phase from a frequency deviation was also 2π too
  large (Δf/fm taken as cycles). Fix: Δf/(2π·fm).
- The pump's noise was applied for the whole reference period, though it is measured with UP and
  DN both on. Fix: scaled by the share of the period in which the pump conducts (pump jitter
  2.4 ps before, 0.70 ps after).

## 15. Tuning bench on the IP's own references through the supply-ramp start (U6, U9, T2)

- **The operating-point start for running decks** (benches/opstart.py). The supply-ramp deck
  (`optran 1 1 1 10n 400u 20u`) held the tuning circuit's ring by its DC stand-in, left the
  phase buffers out, sank ib_phmux into a diode and had no XSPICE device. It solved every point
  tried but one (below), with the band DAC's filter at most 19.5 µV and the V-to-I's at most
  31.2 µV from their inputs. A running deck starts from those nodes as .ic held through Newton
  with `optran 1 1 1 0 0 0`: the step size of 0 turns the transient operating point off, and a
  held point that fails then stops the run with "The operating point could not be simulated" and
  "tran simulation(s) aborted", which spicekit.run raises (the module's own three tiny decks
  show it). `optran 1 1 1 10n 0 0` is no such switch: ngspice refuses it as a command error and
  then runs a transient operating point of no length, which returns the all-zero start as
  solved. With no optran line at all, ngspice 45 falls back to a 10 µs transient operating point
  that ignores .ic.
- **The held runs start at once with the ring live** (hand runs, schematic). From an
  operating-point deck at the run's band and Vctrl and the ring's own point (benches/ring_op.sp
  at that VREG and itune), with phmux's bias and its twelve phase buffers left free in Newton,
  every running deck below started, its t = 0 offsets within 0.1 mV, and averaged its operating
  point's itune within 0.1%. The end points' figures on the IP's own references follow.

  | corner, temp | band, Vctrl | op deck CPU s | itune µA | f GHz | run CPU s |
  |---|---|---|---|---|---|
  | tt, 125 °C | 0, 0.9 V | 17.7 | 147.01 | 1.1437 | 65.5 |
  | tt, 125 °C | 0, vmid | 16.7 | 169.05 | 1.3183 | 59.0 |
  | tt, 125 °C | 31, vmid | 302.5 | 610.76 | 4.0148 | 82.3 |
  | tt, 125 °C | 31, 1.9 V | 5.2 | 632.91 | 4.1179 | 60.1 |
  | tt, −40 °C | 0, 0.9 V | 312.9 | 148.15 | 1.3305 | 63.3 |
  | tt, −40 °C | 0, vmid | 334.6 | 173.00 | 1.5654 | 70.4 |
  | tt, −40 °C | 31, vmid | 322.5 | 627.13 | 4.8533 | 139.1 |
  | tt, −40 °C | 31, 1.9 V | 279.7 | 651.78 | 4.9927 | 101.4 |
  | slow, 125 °C | 31, vmid | 14.8 | 557.85 | 3.3347 | 90.0 |
  | slow, 125 °C | 31, 1.9 V | 333.2 | 577.86 | 3.4151 | 135.7 |
  | fast, 125 °C | 0, 0.9 V | 1.7 | 163.17 | 1.4028 | 66.0 |
  | fast, −40 °C | 0, 0.9 V | 321.6 | 165.02 | 1.6367 | 118.7 |
  | fast, −40 °C | 0, vmid | 307.9 | 192.54 | 1.9164 | 144.8 |

  The operating-point deck took 1.7 to 335 CPU seconds, about 280 to 335 of them where the ramp
  had to serve, and the held run took 1 to 2.5 CPU minutes. At slow, −40 °C the ramp's point
  after its 400 µs left the band DAC's filter 0.161 mV and the V-to-I's 0.293 mV off their
  inputs at band 0, 0.9 V, and 0.168 and 0.286 mV at band 31, Vctrl 1.4 V, and the start refused
  both. Open: a longer ramp or a Newton pass from the ramp's point with each filter's output at
  its input, as the loop's settled start does.
- **Three attempts at the settled itune of every band failed** (hand runs at tt, schematic, the
  ring by its DC stand-in, started from the supply-ramp point). Attempt 1, the DC sweeps from
  the ramp's point as .nodeset: with the phase buffers in, Newton met NaN in a self-heating
  npn13G2 ("the temperature limiting function received NaN") and fell through both steppings to
  the ramp (125 °C). The ramp then solved the sweep's first step but left every source at zero
  for the later steps, so itune read 0 from the second step on (ngspice 45). With the buffers
  out and the thermal nodes left out of the node set, the first step solved by gmin stepping at
  125 °C, but with the ramp turned off the sweep failed Newton and both steppings at band 3 (125
  °C, after 11 steps) and at its second step, a Vctrl step at band 0 (−40 °C). 200 iterations a
  step (itl1, itl2) carried 125 °C to band 8 only, and holds of itr and VREG in the code-change
  steps failed sooner (band 1). Attempt 2, a held transient of settled 5 µs steps in place of
  the sweeps: the time step collapsed at code changes, in phmux's bias (xpmb.xqc), and with
  phmux's bias on a sink in the bias block's xq1 (125 °C at step 97, −40 °C at band 5), with the
  bits and Vctrl as staircases whose corners are breakpoints and with Gear integration. Attempt
  3, the DC sweep with every changing bit moved in a ramp over a quarter band, so that Newton
  follows a continuous path: the kit buffers' half-way inputs failed Newton at band 10 (125 °C).
  Open: band_overlap, the fine LSB, Kvco at the band nearest 3.2 GHz and the boundary step need
  every band on the IP's references, so the bench keeps its stand-in deck (pending
  tuning-bench-ldo); the attempt's decks are in commit 3cc2f26. Next: the operating-point deck
  and a held run at a few bands each, with the band curve read on their points, or a sweep that
  changes the code in the running ring's own transient.
- **The tuning bench's time-out.** The bench's minutes were 150 only because make search-divider
  ran through it. They are now 30, since its deck takes about 9 CPU minutes a run, and make
  search-divider runs signoff on a configuration that includes the project's and sets patience
  5.

## 16. Shared results, key lists and measured ranges (fourth review, U1, U4, U8, U10)

- **Benches shared their block decks' results.** benches/blocks.py kept every deck's lines under
  the signoff run's deck_cache, keyed on the deck's text, the corner and a digest of the sources,
  and the loop and spur benches read them from there behind a lock. This broke the rule that
  benches share no results and keep no cache (U4). Fix: the cache, its lock and its wait are
  gone. Each bench runs, in its own run folder, the decks that make the key list of its model
  command, and no bench reads another bench's files.
- **Every command of the model read every key** (U8). The parameter reader failed on any missing
  key, so without the cache the loop bench's step and the spur bench's spurs would have rerun all
  seventeen block decks. Fix: the reader takes the key list of its command (rows, step or spur,
  `fracn_model keys COMMAND`) and fails only on a missing key of that list. benches/blocks.py
  holds a table of the keys each deck prints (DECK_KEYS) and runs only the decks of the list. The
  rows run every deck but the ripple deck, whose keys no command reads. The spur's list leaves
  out the noise, the ring's ISF and the tuning at −40 and 125 °C. The step's list holds the
  pump's pulses at run A's code 8, cp_icp_05, cp_icp_08, cp_bleed_02, the detector's reset
  delay, the filter and f_ref, with the loop bench's own keys (interfaces, section 5).
- **The model ran on past its measured curves** (U1, U10). Its V-to-I was a line without limit
  and its pump's curves went on along their end segments, so the temperature ramp at tt read
  0 LOL where vctrl had to reach about 3.3 V. Fix: the tuning deck prints the ranges it measured
  (the V-to-I from 0.9 to 1.9 V, the ring fit between its transients' least and greatest tune
  currents), and the model counts each entry of the loop outside a range: the ramp as a loss of
  lock, a word's lock run as a lock failure (lock_outside_curves), the step as
  model_step_outside_curves. No read outside a range stops the model. On the tt parameter file
  of the blocks run kept as tests/cases/params_tt_blocks.txt, with the ranges that the tuning
  deck now prints typed in (model by hand, schematic parameters), the rows read 0 lock failures
  and ramp_lol_events 27 and ramp_lol_events_fb 30 against 0 before.
- **Counted at vctrl, nearly every word's lock run read outside the V-to-I's range.** In
  acquisition the pump's pulses lift vctrl on C2 by up to 0.1 V for about a nanosecond, past
  1.9 V (N.F = 16.9 to 21.1 among others, one to six entries each, on the same file), while the
  loop's level stayed inside. Fix: the V-to-I's and the ring's DC curves are read at the filter's
  C1 node, the loop's level less the pump's ripple across R1; the pump's pulse curves are read at
  vctrl itself, where they were measured.
- **The logic bench's 16.5% drift case fails** (U1). A ring ramped by 16.5%, its drift from −40
  to 125 °C, moves the coarse code, since the fine code reaches about 5.5% of the ring's
  frequency and T1's carry is not built. The case stays in as a listed miss
  (tests/cases/logic_bench_misses.txt) beside the 5.5% case, which passes; logic_failures stays
  0 (logic bench, test parameter set).
- **Run time after the change.** The blocks bench at tt (driver branch, signoff sim with one
  deck at a time on one core, schematic) ran the rows' seventeen decks and the model in 92.6
  wall minutes, about 83 CPU minutes: the pump's pulse deck about 12 (its wall minutes beside a
  test build), the edge decks 15.9 (3.2 GHz) and 15.3 (2.0 GHz), the detector windows 7.0 and
  4.8, the tuning decks 5.9, 4.3 and 4.8 (−40, 27 and 125 °C), the ring 5.1, the pump's DC
  deck 3.8, the noise of the pump 1.5, the comparators 1.3, the model's rows about 1.1, and
  the regulator, filter and other noise decks under 0.1 each. The bench no longer runs the
  ripple deck. Its model figures there: bandwidth 2.85 to 3.67 MHz, phase margin 59.2°, jitter
  9.62 ps (fallback 10.36 ps), ripple_dj 2.75 ps, no lock failure and no word's lock run outside
  a curve, and ramp_lol_events 47 and ramp_lol_events_fb 32, each a read past the V-to-I's
  measured 1.9 V while the ring warms (the ramp rows fail at tt, as U1 found).
- **The loop bench's model half.** It now runs, in its own folder and one ngspice at a time
  beside run A, the pump's pulse deck at codes 0 and 8 (run A's), the detector's window deck with
  the reset delay (blocks_pfd_ps), the pump's DC deck for the bleed and the codes' currents
  (blocks_cp), the filter deck, and two operating points of the loop's DC part with vctrl held
  at the preset value ±0.25 V for the V-to-I's slope. The model's step takes run A's ring fit
  over the fit's own tune currents and the loop's tune current at the preset codes, with no band
  search. None of this has run yet: the loop bench was not run on this branch.
- **The pump's pulse deck at code 8 alone found no operating point** (tt, hand run of the step's
  pulse deck: transient operating point, time step too small). The full deck starts at code 0.
  Fix: the deck starts at code 0 whatever the key list's codes are; codes 0 and 8 took 2.0 CPU
  minutes at tt (hand run, schematic), against about 12 for all fourteen codes.


## 17. Loop bench start from the supply ramp (fourth review, U7, U9, U12)

Each figure below comes from one run of the loop bench at tt (`signoff sim signoff/fracn.toml
loop --corner tt --samples 0`, schematic) on two cores of a machine that other benches shared,
run t2 unless named otherwise. CPU minutes are ngspice's own.

- **The loop's operating point took 460 and 477 CPU seconds through the supply ramp** (runs t1
  and t2). benches/loop_op.sp now solves with `optran 1 1 1 10n 400u 20u`, the ring, the
  detector and the divider path on their DC stand-ins, no XSPICE device and the pump's hold
  asserted. Newton, gmin and source stepping fail, and the ramp's 400 µs carry the whole DC
  part, which is why it takes longer than the 2 to 140 seconds of the tuning deck's solve (U6).
  The band DAC's filter ended 4.2 µV from its input and the V-to-I's 1.5 µV, VREG at 2.199 V, and
  the pump's UP latch in its dump state (gon 3.287 V, goff 2.234 V). The second solve with node
  sets, `--settled-start`, `--vctrl0` and `make loop-settled` are gone.
- **The hold puts vctrl at vmid, so the preset band moved from 272 to 240 at tt.** A bench
  source on vctrl would have driven vmid's divider through the hold's 1.5 kΩ gate, so the
  operating point keeps vctrl where the hold leaves it (1.3995 V) and the corner's band runs
  the ring near lock there. Band 240 gave a tune current of 382.62 µA against the ring fit's lock
  current of 383.25 µA. Band 272 had been chosen on the fallback point's unsettled filter (T17).
- **The pump's internal nodes are not held in the running decks.** The operating point holds
  the pump's sources off, so its bias nodes are not the running pump's. Runs A and B hold every
  other node of the point as .ic through Newton, the latch's gon and goff among them in their
  dump state, and let Newton solve the pump's other nodes with the hold released. Each running
  deck prints the two filters' offsets at t = 0 and refuses over 0.1 mV or a latch left on
  (benches/opstart.py): run A's and run B's probes each printed +0.0043 mV on the band DAC's
  and −0.0015 mV on the V-to-I's, the latch off. The start
  decks (loop_start, counters_start, ring_fit) hold no band DAC, V-to-I or pump, so they print
  none; they run with the transient fallback off too.
- **The ring fit now spans 306.1 to 459.2 µA** (0.8 to 1.2 times the operating point's tune
  current, U12), and the bench prints its range (settle_ring_fit_least_ua,
  settle_ring_fit_most_ua) and refuses a lock current outside it. Its error was 0.083%. Each
  point now measures 12 ring periods after 6 ns of start, with its stop time from the current,
  where it measured 20 periods in 17 ns. The four points still took 31.1 CPU minutes (7.8
  each): the start is half of each run. Not cut further: whether 3 ns of start and three points
  give the same fit was not tested.
- **Run A to the step no longer runs twice.** Run A writes its raw file half a reference period
  before the step and runs on, and run B's chain takes its state from that file, where a second
  run A to the step had taken 9 CPU minutes.
- **Run B's probe still repeats run B's start, and it costs 10.95 CPU minutes** (run A's probe
  0.60). Its held point needs dynamic gmin stepping on the whole deck, and it runs 7.7 ns to the
  first divider edge, which run B then runs again. The probe cannot hand over to run B as run A
  does, because run B's first reference edge falls about 0.2 ns before that divider edge. Next:
  stop the probe once at an event that leads the divider edge by more than that (the counters'
  terminal count is a candidate, not measured), write every node there, and start run B from
  those nodes with its reference placed from the probe's edge. No DIVCLK edge comes before the
  first one (7.71 ns), so the logic sees the same events. Not built: it could not be run
  through before this issue's deadline.
- **Run A still starts with the detector's DN on for its first 10 ns.** DIVCLK starts high, and
  the detector, which the operating point holds by its stand-in and the run starts from rest,
  solves with DN set: DN stays on until the first reference edge at 10.1 ns, vctrl falls from
  1.3995 to 1.092 V, VREG rises 16 mV as the ring's load follows itune, and the band DAC's
  filter moves 0.44 mV off its input (−0.004 mV again at 990 ns). The loop pulls vctrl back to
  about 1.41 V by 400 ns. The earlier form started its detector from rest too, but whether it
  set DN at its start was not checked. Next: hold the detector's own nodes at their reset state, or assert the pump's hold
  until the first reference edge has reset the detector.
- **The rows met at tt stay met from this start** (run t2, commit dc6c72c). Run A read
  2.11 ppm and a phase drift of 0.71 ps, a step of 45.96 ps settling in 600.1 ns, and vctrl
  drifting −0.07 mV/µs over its last 64 cycles and −2.15 mV/µs over the 64 before the step,
  against about −16 mV/µs from the fallback's start (T17). Run B counted 0 count and 0 sign
  errors at 77.98 mW, but its judged mean detector error was 2215.6 ps against run A's 250.5 ps
  at the handover (T5, still open). The machine ran about twice as slowly as the quiet one of
  the clean-clone run: run A took 60.4 CPU minutes (27 there), run B 41.8 (19 there).

- **The loop's model half refused its first V-to-I point in the clean-clone run of fe2173d.** Its
  DC points read the slow filters as {output: input}, while the merged start code had turned them
  into opstart's named pairs ({label: (output, input)}), so no filter node was found and the half
  failed; agree_peak and agree_settle printed nothing, and the bench ended with run A's and run
  B's figures as it is built to. Cause: two branches changed the same table's form at once. Fix
  (722e9f8): the points read the filters through opstart's own offsets and refusal; checked on
  that run's v2i_low log (band DAC −0.0172 mV, V-to-I −0.0118 mV), not yet in a whole run.

## 18. Divider-step decks on the IP's own references (fourth review's repairs, U2 and U13)

This work is kept on branch steps of this repository (commits cfbb876 to 2b64b68) and is not
landed: no step run on these decks ended in the time given, at tt the 3.2 and 2.0 GHz step runs
had not ended after 44 and 25 wall minutes (hand runs of 83a57fa, schematic), and slow and fast
were not run. Without its step figures the tt model half loses its edge delays, so landing it
would fail frac_spur_corners at tt, a row met now. The landed step decks still feed the bench
sources that pending key spur-steps-references names. The present tense below describes that
branch.

The spur bench's step half now runs the bias, the regulator, the band DAC and the V-to-I on
transistors. Each frequency's chain runs in a process of its own. It searches the band code and
vctrl that put the ring at its target, with each point solved by the operating-point deck
benches/spur_op.sp and run on the ring and its loads by benches/spur_tune.sp. It then starts the
ring and the divider path running (benches/spur_start.sp), and runs the step deck from that state
with its DC part held at the operating point. The driver reloads every 7 prescaler periods, 14 ring
periods (U13). Each failure below was met at tt (schematic) while building it.

- **The operating point took five wall minutes a point.** At code 240 and vctrl 1.4 V the deck
  solved by dynamic gmin stepping in under a minute, but at code 72 and at vctrl 1.72 V Newton,
  gmin and source stepping failed and only the supply ramp's 400 us solved it, about five wall
  minutes each on the shared machine. Fix: each point of the search starts Newton from the last
  point's nodes (.nodeset). A new vctrl then solved in a second, but a new code (240 to 257 at
  3.2 GHz) still took the ramp, six wall minutes.
- **The start's held point of the divider path did not solve.** With the DC part and the kicked
  ring held and the divider path left to Newton, gmin and source stepping failed with KLU, and
  with SPARSE true gmin stepping had not ended after 9 minutes. Holding the divider's bias
  outputs at the operating point's levels, or at zero, and kicking all four phases did not help.
  Holding every divider node at zero made the phase buffers' junctions, under the ring's 2 V,
  overflow ("the temperature limiting function received NaN"). Cause: Newton starts every free
  node at zero beside held nodes at 2 V. Fix: every node of the divider path is held at one level,
  2.0 V, where no junction is forward biased far; the held point then solves by dynamic gmin
  stepping in about 3 CPU minutes. The node names come from the same deck solved with every source
  at zero (25 CPU seconds).
- **The trapezoidal rule stopped 19 ps after the release.** From that held point the transient
  stopped on a time step too small at 18.9 ps (the bias's xq1, and with the CMOS nodes held at
  0.6 V the output follower's xq2). Fix: the start deck integrates by gear. In a hand run at
  3.2 GHz (code 240, vctrl 1.7589 V) the prescaler ran from 4.9 ns and the ring ran at 3.176 GHz
  over 27 to 30 ns, its swing 0.297 V, the filters 18 and 14 uV off their inputs at t = 0, in 419
  CPU seconds for 30 ns. The start deck now runs 12 ns.
- **At 2.0 GHz the gear run stopped too.** With the deck's step of 2.0 GHz's T/50 (10 ps) it
  stopped at 18.5 ps on the output follower's xq2, and leaving that follower's nodes to Newton
  did not help. Fix: the start deck steps at 3.2 GHz's T/50 (6.25 ps) at both frequencies. The
  hand run then ran: prescaler from 5.4 ns, ring 2.035 GHz over 10 to 11.5 ns against the tune
  deck's 2.0025 GHz at the same code 76 and vctrl 1.3995 V.
- **The step half's time at tt, first whole run** (spur bench with --steps-only, schematic). The
  search took two points at 2.0 GHz (code 72 at vctrl 1.4 V gave 1.97223 GHz, code 76 at 1.3995 V
  gave 2.00245 GHz) and three at 3.2 GHz (code 240 at 1.4 V gave 3.09289 GHz, code 257 at 1.3995 V
  gave 3.19237 GHz, code 257 at 1.4238 V gave 3.19976 GHz). The first point of each frequency and
  each new code took the supply ramp, five to six wall minutes; a tune run took about 1.5 wall
  minutes and a start about 4.5. The 3.2 GHz step run, from its held start with the reload every
  14 ring periods, had not ended after 32 wall minutes, against the bench's budget of about 20 CPU
  minutes for the whole step half a corner (architecture section 9). Open: slow and fast were not
  run.

## 19. Reference spur from the detector and pump (fourth review, U3, U5, U8, U11)

This work is kept on branch spur-pfd of this repository (commits 3f5960f to 01256da) and is not
landed: no whole spur bench ran with it, fast was not run, and no mismatch sample ran. By its
parts a sample would take about 65 CPU minutes against section 9's 15, and its model half at
every corner about 90 CPU minutes a corner against 20, which with the three corners and eight
samples would take CI past its limit. The landed spur bench takes the reference spur from the
pump's pulse deck as before. The present tense below describes that branch.

The spur bench now takes the reference spur from a run of the detector, the pump at code 8 and
the filter at lock in each mode, on the IP's own bias and regulator (benches/spur_lock_op.sp and
benches/spur_lock.sp). The operating-point deck holds the detector by its stand-in and asserts
the pump's hold, and solves through the supply ramp (benches/opstart.py). Each running deck starts
from its nodes as .ic held through Newton with the transient fallback off, holds the pump through
the first two reference cycles, and refuses a latch left on or a held node more than 0.1 mV off
its point at t = 0. The divider edge lags the reference by a lag that the bench searches on the
drift of the filter's charge, and the ripple counts only once that drift is under 0.35 mV/µs.
The model's spur is that ripple times the ring's gain at each word's own lock point, the
fallback's at its own. The faults below were found at tt (schematic).

- **The first runs took the drift from vctrl's mean, and read it off lock.** The first deck ran
  to 187 ns and took the drift from vctrl's mean over two 16 ns windows before 186 ns: −20.4
  mV/µs at a lag of 180 ps (phase-switched). The mean of vctrl carries R1·C1 (350 ns) times the
  change of the charge's drift, so a pump that still settles moves it by far more than its own
  drift. Fix: the drift of the filter's charge, (16·nz + vctrl)/17, sampled 1 ns before two
  reference edges 16 ns apart; the same deck prints the mean-based drift for the record.
- **The pump settles slowly from its hold.** A run of the deck to 185 ns at a lag of 186.7 ps
  (by hand, the tt operating point) read the charge's drift in 16 ns windows from 41 ns: −6.4,
  +65.3, +8.1, +0.1, −2.0, −3.2, −3.8 and −4.3 mV/µs. A deck judged at 89 to 105 ns had locked
  the phase-switched mode at 186.7 ps (ripple 3.108 mV) and the fallback at −19.4 ps (0.128 mV)
  there, off the settled lock. Fix: the drift and the ripple taken 131 to 147 ns after the
  release (the deck runs to 169.5 ns). Open: the mean-based drift of that window, −18.5 mV/µs at
  tt, still shows the charge's drift moving by about 0.85 mV/µs a window, so the settled lag may
  lie a few picoseconds later (about 0.012 mV of ripple a picosecond in the phase-switched mode).
  A pump settled before the lock run (a longer run, or a cheaper settling run before it) would
  close it.
- **The fallback's drift is not linear in the lag near lock.** At tt it moved 0.40 mV/µs a
  picosecond from −10 to −22.9 ps, 0.15 from −22.9 to −21.0 ps and 0.29 from −21.0 to −17.8 ps,
  so the secant took five runs in the 105 ns deck. The bench allows six runs a mode.
- **The operating point takes about 5 CPU minutes a mode.** Newton, both gmin steppings and
  source stepping fail before the ramp solves it. A .nodeset from the other mode's solved point
  did not spare the ramp (fallback, tt, 4.5 CPU minutes), so each mode runs its own.
- **Figures and CPU minutes.** The following table gives each lock deck's CPU minutes (ngspice's
  own) and each mode's figures in the hand runs of the spur bench's lock runs alone
  (`measure spur --lock-only`, the decks of commit aa0637e, schematic, one ngspice at a time on one
  core).

| corner | mode | lock lag | runs | residual drift | ripple | operating point | a running deck |
|---|---|---|---|---|---|---|---|
| tt | phase-switched, bleed 2 | 200.0 ps | 1 | +0.29 mV/µs | 3.080 mV | 5.10 | 3.52 |
| tt | fallback | −9.40 ps | 3 | +0.21 mV/µs | 0.187 mV | 5.05 | 4.35 to 4.39 |
| slow | phase-switched, bleed 2 | 198.95 ps | 3 | −0.09 mV/µs | 2.648 mV | 5.43 | 4.14 to 4.23 |
| slow | fallback | −6.79 ps | 4 | −0.33 mV/µs | 0.365 mV | 5.22 | 4.16 to 4.23 |

  The lock runs took 26.8 CPU minutes at tt and 40.1 at slow. At slow both modes lock near tt's
  lags on the IP's own bias (the fourth review's estimates of about 285 and +61 ps came from the
  ripple deck's bench sources), with a drift slope of 0.26 mV/µs a picosecond against about 0.34
  at tt. Fast was not run for want of time. A mismatch sample was not run either: by its parts
  (these lock runs, the pump's pulse deck over the 14 codes of the spur command's key list at
  15.7, the phase-error pair at 5.9) it needs well over its 15 CPU minutes. With the ring's 300 MHz/V the phase-switched
  ripple would give about −48.7 dBc, but the row's figure is the model's, at each word's own
  Kvco, and no whole spur bench has run with these decks yet.
