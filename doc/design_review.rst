.. ------------------------------------------------------------------------------------------------
.. design_review: review findings and the tests that cover them
.. ------------------------------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan had four reviews, the first before any circuit (R1 to R10), the second after the first
loop had landed (S1 to S7), the third on the landed circuits, logic and model (T1 to T17), and the
fourth on the benches after the frequency plan's first corner runs (U1 to U13). One finding came
from an issue (I24).
Each finding below gives the case that failed, its severity, the fix or
the reason for none, and the test or run of the project that covers it. A finding is covered only
where that test exists and runs in ``signoff run``. Where it does not yet, the row names the key of
``signoff/pending`` that keeps it open. Severity is high where the case breaks lock, calibration
or a binding row on some die, medium where it costs margin on a row, and low where it costs time
or figures only.

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - N.F = 25.6 at tt. TC launched on φ4 was caught by φ5 to φ7 in the same VCO period, so P = 5
       to 7 gave edges a period early and P = 4 raced.
     - high
     - A quadrature ladder of rungs r4, r6, r0 and r2. The last flop on φ_P takes the rung launched
       half a period earlier, so the hardware wraps at 7 to 0 like the count equation.
     - Row divider_steps (spur bench, all 64 pointer transitions at 2.0 and 3.2 GHz, transistors).
       Row lock_count (loop bench, run B) at tt.
   * - R2
     - Every fractional word. P entered the select register on the falling edge after edge n and
       shaped edge n+1, one cycle before its C.
     - high
     - C and P act on the same edge. The fix was itself broken (S4) and is replaced there.
     - Row lock_count (run B) at tt. The logic bench's select-clocking case and the fault "C and P
       a cycle apart", which that case catches.
   * - R3
     - Fallback at N.F = 16.0 (6.5 ns DIVCLK periods) and band search at up to 330 MHz, while the
       flow timed DIVCLK at 8 ns.
     - high
     - C and P from flops, the modulator pipelined. Band search divides by 26, so DIVCLK stays
       above 4 ns. The flow times DIVCLK at 3.0 ns.
     - Logic bench case on the band-search DIVCLK rate. Rows flow_divclk_period and flow_setup
       are pending (openroad-flow).
   * - R4
     - tt, N.F = 20.8. The plan's figure gave a 4.3 MHz closed-loop bandwidth against a 4 MHz
       limit, because bandwidth was not defined.
     - medium
     - Bandwidth is the closed-loop −3 dB frequency from reference phase to output phase with
       the detector's half-period sampling delay. Pump and filter re-centred.
     - Rows bandwidth_min, bandwidth_max and phase_margin (model, blocks bench). The measuring
       code's test against a closed-form second-order loop.
   * - R5
     - Near-integer words at 3.2 GHz. A 2 ps peak phase-error pattern on the loop's peaking gives
       −33.9 dBc against −35 dBc.
     - high
     - Budget the worst DFT component of the pattern at 1.45 ps. Ring and multiplexer pairs of at
       least four unit devices.
     - Rows frac_spur and frac_spur_corners (model, from the spur bench's edge errors).
   * - R6
     - Any N.F. Band DAC reference noise and 20 mV of supply ripple reach frequency one to one
       (4 to 10 ps of jitter, 20 ps of ripple).
     - high
     - An RC low-pass of at most 10 kHz on the DAC's reference. V-to-I and vmid on the regulated
       domain.
     - Row jitter (model, blocks bench, its table by source has the DAC and bias line), not met at
       tt and pending. Stretch row ripple_dj.
   * - R7
     - Locked with modulator peaks. Every UP and DN pulse includes the 150 ps reset delay, so a
       window on both pulse widths fails early.
     - medium
     - pe_ok judges the time between the reference and divider edges.
     - PFD bench window. Rows ramp_lock and ramp_lock_fallback (model with the measured window).
   * - R8
     - 3.2 GHz. φ0 also drove the prescaler and retimer, and a switched-tail multiplexer loaded only
       the selected stage, so stage delays differed by 1.5 to 4 ps.
     - high
     - Always-on multiplexer input buffers. Every stage carries the same loads or their dummies.
     - Row frac_spur_corners. The spur bench's per-phase edge errors.
   * - R9
     - Fallback at 3.2 GHz, fast corner. Bleed ripple on C2 gives about −32 dBc.
     - medium
     - Little or no bleed in fallback, its folded noise charged to fallback jitter. Both modes
       measured.
     - Rows ref_spur and ref_spur_mismatch (detector and pump at lock, both modes). Row
       jitter_fallback.
   * - R10
     - The whole transistor loop was estimated at 20 to 60 minutes a corner. Measured, it costs
       about 74 ms a time point, about 13 hours for a whole run.
     - low
     - The two-run form of the specification: run A settles with behavioural ring and dividers,
       run B runs every block on transistors in lock.
     - Loop bench runs A and B at tt. The run time is in Design failures, "Run time".
   * - S1
     - A ring 25% fast. Band 0 gives 2.0 GHz at Vctrl 0.9 V but about 2.15 GHz at vmid, where the
       search measures, so the search ends at code 0 and the old rule set CAL_ERR on a die that
       locks.
     - high
     - The end coarse codes, fine at mid and Vctrl at vmid, reach 2.0 and 3.2 GHz at every corner
       and temperature end. A search may end at a limit and still lock.
     - Rows search_low and search_high (tuning bench, f_vmid_low_ghz and f_vmid_high_ghz). Logic
       bench cases at N.F = 16.0 and 25.6 on a ring model 25% fast and 25% slow.
   * - S2
     - P from 0 to 7. The select register moved about two flop delays after DIV fell, while rung
       r2 was still high, so bit skew could pass φ4 and then φ7 with high data and make a false
       divider edge.
     - high
     - Rungs r4' and r6'. The select register is clocked by the fall of r6', half a period after
       r2 has fallen, so the last flop only ever sees low data while a select bit moves.
     - Project row select_margin (spur bench, sel_margin_ps, at least 78 ps). Row divider_steps.
   * - S3
     - N.F = 25.6, nominal ring, slow prescaler. The search tries code 24, about 3.7 GHz, the
       prescaler misses edges, and the search moves the wrong way.
     - high
     - The whole divider path divides at the fastest search setting at every corner. During search
       the counters divide by 26.
     - Row search_divider (tuning bench, search_count_errors). The divider run at the fastest
       search setting (make search-divider) starts the ring running and refuses to count a ring
       that does not swing at its expected frequency (T3). At tt and −40 °C its first cycles
       counted 28 ring periods for C = 26, from the counters' modulus loop, and it takes 60 to 90
       CPU minutes a temperature, so the row is pending (search_divider).
   * - S4
     - 2.0 GHz. The select register took P[n+3], not P[n+2], because r6' falls after the logic has
       moved on. At N.F = 16.01 the detector excursion grows to ±515 ps with a −26 dBc tone.
     - high
     - C[n+2] and P[n+2] taken at the reload of edge n+1's terminal count, P into a shadow
       register in the counters. The select register copies the shadow at r6'.
     - Logic bench case on the select register's clocking. Rows lock_count (run B) and
       divider_steps.
   * - S5
     - 3.2 GHz. r4' and r6' added two flop clocks to stages 0 and 2 only, about 4 ps of stage delay
       and a 1 ps k = 4 pattern component.
     - medium
     - Every ladder flop is clocked from a phase buffer. The buffers of stages 1 and 3 carry equal
       dummy clock loads.
     - Row frac_spur_corners. The spur bench's per-phase edge errors.
   * - S6
     - Band DAC mis-sized so the top band reaches 3.0 GHz, N.F = 25.6. The search ends at code 31,
       LOCK never comes and CAL_ERR is never set.
     - high
     - CAL_ERR is set when a search ended with both codes at one limit and LOCK has not come in
       1024 reference cycles while that side's comparator is asserted. Searches after loss of lock
       count the same.
     - Logic bench cases "calibration can't succeed" at the top and bottom limits. The band DAC
       fault is pending (fault-banddac-mirror).
   * - S7
     - DIVCLK at 3.0 ns with a 2.5 ns output delay left 0.5 ns for C and P, about −0.35 ns of
       slack on a path that never exists.
     - medium
     - The output delay is the latency at the fastest search ring, 1.0 ns, leaving 2.0 ns.
     - Rows flow_setup and flow_divclk_period (pending, openroad-flow).
   * - T1
     - Drift tracking moved the fine code alone, while the ring falls 16.5% from −40 to 125 °C at a
       fixed code. Vctrl rails and LOL follows, and the model hid it with an unbounded V-to-I.
     - high
     - Tracking steps the nine-bit code by one LSB and carries into the coarse bits (not built
       yet: the logic's tracking still moves the fine code alone). The tuning bench prints the
       least frequency step across every coarse boundary.
     - Pending key tuning-coarse-step (the least step's row, tried at tt and 125 °C and not
       landed). Rows ramp_lock and ramp_lock_fallback at every corner (pending).
   * - T2
     - The tuning and search rows at slow and fast fed ideal 20 µA references and an ideal VREG,
       so their figures were not the IP's.
     - high
     - The tuning bench runs the bias and the regulator on transistors.
     - Rows range_low, range_high, band_overlap, search_low and search_high at every corner and
       both temperature ends. Open: with the bias and the regulator on transistors the tuning deck
       finds no operating point at fast and tt, −40 °C (pending key tuning-bench-ldo, four
       attempts), and the spur bench's step decks feed the same bench sources (pending key
       spur-steps-references).
   * - T3
     - The divider run at the fastest search setting counted a ring that never started. Its band
       DAC filter started 2.2 V under its level, itune sat at 0.6 to 0.7 V and the 33 errors were
       zero crossings of noise. The ladder's first hop has T/2 less about 115 ps of clock paths.
     - high
     - The run starts from the DC part's operating point on the IP's own bias and regulator and
       from a running ring and divider path, and refuses to count a ring that does not swing at
       its expected frequency. The hop's fix (a rung r0x) and the counters' modulus loop at
       −40 °C are open.
     - Row search_divider (make search-divider, pending). Its partial run at tt and −40 °C counts
       28 ring periods for 26, and the first hop sits within 12 ps of its clock.
   * - T4
     - The pump's UP switch was benched with its gate at a level it has only between pulses. At
       slow its charge per pulse falls short of the DC figure.
     - high
     - UP and DN are measured as the charge of short pulses at 125 MHz against vctrl.
     - The pump's pulse deck (benches/blocks_cp_pulse.sp), whose charges the model's pump curves
       and reference spur take. Rows ref_spur and ref_spur_mismatch. Open: UP still falls short at
       slow (pending key cp-pulse-mismatch).
   * - T5
     - Run B is not started in lock. Its modulator's pipeline fills after the handover, and its
       detector error grows to about 2 ns.
     - medium
     - Run A divides by the logic's own sequence and run B continues it (not built yet).
     - Rows lock_count and lock_sign with run B's error beside run A's (pending at slow and fast).
   * - T6
     - The model's curves and constants are not all the benches'. The V-to-I had no window, the
       pump was extrapolated, and the ladder's timing was constant in the code.
     - medium
     - Curves to their measured ends and timing from the multiplexer bench (not built yet).
     - The model's tests, rows bandwidth_min, bandwidth_max, phase_margin and ramp_lock.
   * - T7
     - The loop gain spreads 2.75 to 1 over the corners, so the bandwidth leaves its window at
       slow and fast.
     - high
     - A loop-gain calibration after the band search sets the pump current (not built yet).
     - Rows bandwidth_min, bandwidth_max and phase_margin at every corner (pending key kvco-spread).
   * - T8
     - The output buffer's slow corner and the fine LSB at band 0 missed plan figures with no
       pending row.
     - low
     - Every open miss of the plan or the specification stands in signoff/pending with its figure.
     - The output buffer's bench with rows outbuf_edges, outbuf_duty_min and outbuf_duty_max at
       every corner (slow pending), and pending key banddac-fine-lsb.
   * - T9
     - A clean-clone run with every bench at tt alone took 80 minutes, so three corners and eight
       samples would pass CI's limit.
     - medium
     - Each block deck runs once a signoff run and corner, shared by the benches that read it.
       The divider-step runs take a short terminal-count period and run at every corner, with
       tune currents corrected on the ring from the run's own start (35 to 49 CPU minutes a
       corner in the clean-clone run of b8be6a5). Samples that run only the decks their rows read
       are not run yet, and at slow, 3.2 GHz four transitions miss T/16; both are open.
     - The README's table of each bench's CPU minutes a corner beside the run's wall time; row
       divider_steps at every corner and row select_margin at tt.
   * - T10
     - A tracking carry through the band DAC's slow shifters dips the tail current, about 3 ns of
       detector error at the carry 255 to 256.
     - high
     - Coarse segments or shifters sized to their loads, and a transient across the major carries
       at every corner with vctrl on the filter.
     - The tuning bench's worst carry time error, taken by the model's tracking step. Open: a
       carry dips itune for over 17 ns at tt (pending key banddac-carry).
   * - T11
     - The gain is calibrated once while tracking follows temperature, so the loop runs at 0.68 to
       1.47 of its gain after a ramp.
     - medium
     - The pump current is the band table's value for the code in use times the calibrated scale
       (not built yet).
     - A model case calibrated at one temperature end and ramped to the other (pending).
   * - T12
     - The calibration asks for pump currents the pump cannot give, and counts over too few
       cycles (±6% at slow).
     - medium
     - A range bit that halves the pump's unit, a top near 290 µA and a count over 8192 cycles
       (not built yet).
     - The model's calibration at fast and slow, each at N.F = 16.0 and 25.6 (pending).
   * - T13
     - Run A with the logic through XSPICE would take about 109 minutes, and run B's start decks
       do not continue run A's C and P.
     - medium
     - Run A reads the sequence as a table from a Verilated run, and run B starts at a matching
       cycle (not built yet).
     - Run B's judged error beside run A's, and the run's time in the README.
   * - T14
     - The pulse bench of T4 must cover the widths the loop makes, from the reset delay to about
       1.6 ns in fallback at 2.0 GHz.
     - medium
     - Pulses from the corner's reset delay to that delay plus 2·T at 2.0 GHz with margin, and a
       few of 4 to 8 ns.
     - Rows jitter_fallback, ramp_lock_fallback, agree_peak and agree_settle through the model's pump.
   * - T15
     - Phase-switched mode selected bleed code 1, a 122 ps offset inside the modulator's ±156 ps
       excursion at 3.2 GHz, so the detector crosses zero.
     - medium
     - Bleed code 2 (2.55%, about 200 ps) in phase-switched mode, as R9 planned.
     - The logic's pump test and a model test of the bleed code in each mode. Rows ref_spur,
       frac_spur and jitter.
   * - T16
     - The multiplexer draws 11.8 mA against 7 mA budgeted, and the loop reads 77.8 mW against
       the 80 mW row before the rung r0x is added.
     - medium
     - The multiplexer gives current back where its timing at the fastest search frequency allows.
     - Row power (loop bench, run B).
   * - T17
     - Run A's oscillator drifted through the run, vctrl falling about 15 mV/µs, so the step was
       measured on a moving baseline.
     - medium
     - Cause found. ngspice's transient operating point left the band DAC's 27 µs filter 23 to
       49 mV off its input. The loop's operating point now comes through the supply ramp with
       the pump's hold asserted, its filters within 0.005 mV at tt and the latch in its dump
       state, and runs A and B start held from it (U9). The settled start is gone.
     - Run A prints vctrl's drift over its last 64 cycles and the 64 before the step, −2.15 and
       −0.07 mV/µs in the hand run of commit dc6c72c at tt (schematic). Row agree_settle stays
       pending.
   * - U1
     - The ramp rows passed at tt on an unbounded model. At N.F = 25.6 after a search at −40 °C the
       ring needs 453.6 µA at 125 °C against 365.4 µA cold, and the fine code covers about 13 µA,
       so the model moved vctrl to about 3.3 V through a linear V-to-I and a pump run past its
       last grid point.
     - high
     - The V-to-I and the pump are read against their measured curves, and a read outside them
       counts as a loss of lock. T1 and T6 are marked not built. The logic bench gains a case that
       ramps a ring by 16.5% beside the 5.5% one.
     - Rows ramp_lock and ramp_lock_fallback (blocks bench), now failing at tt with 47 and 32
       events and pending. The logic bench's 16.5% case, a listed miss (pending key
       logic-drift-16-5).
   * - U2
     - The divider-step figures that passed were taken on bench sources: VREG 2.2 V through 1 Ω,
       ideal 20 µA references and a bench tune current, which bias the multiplexer hotter than
       the IP at slow.
     - high
     - The step, tune and start decks run the bias, the regulator, the band DAC and the V-to-I on
       transistors from the supply-ramp operating point, the tune point set by band code and vctrl.
     - Not landed: the decks on the IP's references ran no step run to its end (branch steps,
       Design failures, section 18). Pending key spur-steps-references; rows divider_steps and
       select_margin.
   * - U3
     - The mismatch samples read a committed parameter file that no run of CI makes, guarded by a
       hash that left out the step decks, the driver and the model.
     - medium
     - Each sample takes every model parameter from decks that it runs itself with its mismatch.
     - Not landed: samples on decks of their own are built on branch spur-pfd, about 65 CPU
       minutes a sample by their parts. Rows frac_spur and ref_spur_mismatch (pending).
   * - U4
     - Benches shared a deck cache, a phase-error pair had a 10-minute wall time-out, and two
       searches counted each other's CPU minutes.
     - medium
     - The cache goes and each bench runs the decks its rows read, limits by count, each search
       in a process of its own, every bench's time-out under CI's share.
     - The deck cache is gone (benches/blocks.py). Every bench's time-out is under 100 minutes.
       The phase-error pair's wall time-out and the shared CPU count of the two tune searches
       stay, with the step decks (pending key spur-steps-references). The README's table of each
       bench's CPU minutes.
   * - U5
     - The reference spur no longer came from the detector and the pump: the pulse deck drives UP
       and DN from bench sources that never overlap, and the detector-pump run went unread.
     - high
     - The reference spur from a detector, pump and filter run at lock in each mode on the IP's
       bias and regulator, times the ring's gain.
     - Not landed: the detector-and-pump lock run is built on branch spur-pfd (Design failures,
       section 19). Pending key spur-detector-pump; row ref_spur.
   * - U6
     - The IP's own bias and regulator found no operating point in the large decks ("the
       temperature limiting function received NaN", Newton and both steppings failing at fast,
       −40 °C).
     - high
     - Every operating-point deck starts through the supply ramp ``optran 1 1 1 10n 400u 20u``
       with the kit's devices and self-heating kept.
     - The loop bench's operating point (benches/loop_op.sp through benches/opstart.py). Open for
       the tuning deck, whose sweep on the IP's references found no settled point in three
       attempts (pending key tuning-bench-ldo), and the step decks (spur-steps-references).
   * - U7
     - The model's oscillator and run A's were two different fits, 4.2% apart at 320 µA at tt.
     - medium
     - The model in the agreement run takes run A's own ring fit.
     - The loop bench's model half on run A's own ring fit with its range (rows agree_peak and
       agree_settle, pending, not yet in a whole run).
   * - U8
     - Without the cache every bench would rerun every block deck, because the parameter reader
       throws on any missing key.
     - medium
     - The reader takes one key list a command (rows, step, spur), and each bench runs the decks
       of its list alone.
     - The model's reader takes the key list of rows, step or spur (fracn_model keys). The blocks
       bench runs the rows list, the spur bench's model half the spur list with the step runs'
       edge delays given, and the loop bench's model half the step list.
   * - U9
     - The supply-ramp start cannot start a running deck: the transient fallback ignores .ic and
       would simulate 400 µs of a live ring.
     - high
     - The ramp runs only in operating-point decks. Running decks start from its nodes as .ic held
       through Newton with the fallback off, and print and check their slow nodes at t = 0.
     - Runs A and B and the loop's start decks start held from the supply-ramp point with the
       fallback off (``optran 1 1 1 0 0 0``) and refuse a slow filter over 0.1 mV or the pump's
       latch on at t = 0. Rows lock, lock_phase, lock_count, lock_sign and power at tt.
   * - U10
     - A model that stops outside its measured curves would turn CI red through the logic bench's
       CAL_ERR cases and the blocks bench's ramp.
     - medium
     - A read outside a curve's measured range is a counted event, never an exit. The test set's
       curves run to 0 V and VDDA.
     - The model's tests of the counted reads. Row logic_failures (logic bench). Rows ramp_lock
       and ramp_lock_fallback, whose events are now such reads.
   * - U11
     - The detector-pump spur run was judged off lock, with lags fixed for tt, about 105 ps off at
       slow.
     - medium
     - The pump's hold through the start and two reference cycles, each mode's lag from the
       pump's measured charges at the corner and sample, and the ripple judged under a drift bound.
     - Not landed, with U5 (branch spur-pfd). Pending key spur-detector-pump.
   * - U12
     - The ring fit's currents, 320 to 500 µA, miss slow's lock current near 520 to 540 µA.
     - medium
     - The four fit currents sit at 0.8 to 1.2 times the corner's lock current and the fit's range
       goes to the model.
     - The loop bench's ring fit at 0.8 to 1.2 times the operating point's tune current, its range
       printed and passed to the model (rows agree_peak and agree_settle, pending).
   * - U13
     - The step bench's reload every 6 ring periods left the select lines about one period to
       settle, where the IP leaves at least about 8, and made the four misses at slow.
     - high
     - The step run keeps the IP's shortest time from a select move to the next sampling edge and
       prints the least settled time as a project row.
     - Not landed: the reload every 14 ring periods and the select-settling row are built on
       branch steps. Pending keys select-settling and spur-steps-references; row divider_steps at
       slow (pending).
   * - I24
     - Slow, −40 °C, 3.2 GHz, 20 µA ideal references: mb reached the retiming flop late, so odd C
       counted C + 1.
     - high
     - The mc flop drives mc from its inverting node.
     - Rows divider_counts and modulus_margin (divider bench, slow).
