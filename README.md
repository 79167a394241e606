# aucoresynth: a fractional-N clock synthesizer on IHP SG13G2

aucoresynth is the clock synthesizer IP of the core clusters of a many-core accelerator, on IHP
SG13G2. From a 125 MHz reference it makes any clock from 2.0 to 3.2 GHz (N.F from 16.0 to 25.6
in 24-bit fractional steps), from a 3.3 V analog supply (VDDA) and a 1.2 V logic supply (VDDD),
over −40 to 125 °C.

Its fractional division switches phases: a four-stage differential npn13G2 CML ring gives eight
phases π/4 apart, and each reference cycle a MASH 1-1-1 modulator moves a phase pointer by −3 to
+4 eighths of a VCO period around N.F; a pointer wrap swallows or adds one cycle in the
pulse-swallow counters. The steps of the divider are eighths of a VCO period rather than whole
periods, so the modulator's quantisation noise is eight times smaller than a pulse-swallow
divider's. A register selects a fallback mode that drives the same counters from the modulator
in whole periods. The technique follows the M.Sc. thesis "A Delta-Sigma Fractional-N frequency
synthesizer" (Ain Shams University, 2012), chapter 3.

The blocks are hand-written ngspice subcircuits on the kit's devices (blocks/), sized from the
project's own device tables (`make tables`); the logic is synthesisable SystemVerilog (rtl/). An
event-driven C++ model of the loop wraps the Verilated logic and takes its parameters from block
decks run at the corner (model/). The model and the benches share one C++ measuring library.

## Block diagram

```
 REFCLK ─► kit buffer ─►┌─────┐ up/dn ┌──────────┐ vctrl ┌─────┐ itune ┌──────────────────┐ 8 phases
 125 MHz                │ PFD ├──────►│ CP+bleed ├───┬──►│ V2I ├──────►│ 4-stage npn13G2  ├─────┐
                   ┌───►│     │       └────▲─────┘  ┌┴──┐ └─────┘   ┌──►│ CML ring on VREG │     │
                   │    └──┬──┘     icp,   │ hold   │LPF│  ┌──────┐ │   └──────────────────┘     ▼
                   │     pe_ok      bleed  │        └───┘  │band  ├─┘      ┌─────┐ ┌──────┐  ┌──────────────┐
                   │       ▼               │    vc_hi/lo   │DAC+RC│        │ LDO │ │ bias │  │ phmux: 12    │
                   │  ┌────────────────────┴─────────┐ ◄── └──▲───┘        └─────┘ └──────┘  │ phase buffers│
                   │  │ logic (rtl/): sequencer,     │ band<8:0>                            │ TC retimer,  │
                   │  │ band search, lock and LOL,   ├─────────┘                            │ ladder r4 r6 │
                   │  │ APB registers, drift         │                                      │ r0 r2 r4' r6'│
                   │  │ tracking, MASH 1-1-1,        ├── C, P ─► counters ◄─ pck ── presc ◄─┤ 8:1 mux,     │
                   │  │ pointer and mode             │          (TSPC, P  ── mc ─► (2/3)    │ select reg.  │
                   │  └──────────────▲───────────────┘           shadow) ── tc, ps ────────►│ on r6', last │
                   └────── cml2cmos ◄┴─ DIVCLK ◄──────────────── DIV ◄──────────────────────┤ flop on φ_P  │
                                                                                             └──────┬───────┘
                                            CLKOUT 2.0–3.2 GHz ◄── outbuf ◄── φ2 (buffered) ◄───────┘
```

## Results at the typical corner

Every figure below names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. No block is drawn yet, so the transistor figures are schematic
figures, and the model's figures take their parameters from schematic block decks. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the jitter figures are
estimates from .noise and the ring's impulse sensitivity, and no transient figure here is random
jitter.

The loop bench takes the specification's two-run form, because the whole transistor loop would
take about 13 hours a corner on this machine (R10, recorded in Design failures under "Run
time"). Run A settles the loop with the oscillator and the dividers behavioural, fitted at the
corner to the ring bench, and every other block on transistors. It starts from preset codes and
a preset control voltage with a 500 ps reference phase error, runs 1.0 µs, takes a 300 ps
reference phase step and runs 2.6 µs more. Run B has every block on transistors, the
phase-switched divider in the loop and the whole logic in d_cosim, its C and P driving the
counters and the P shadow register. It starts in lock from run A's state just before the step
and runs thirteen reference cycles, and the last ten are judged. The loop model runs the same
step in run A's configuration on run A's own ring fit and on the pump, detector and filter decks
that the loop bench runs itself (review U7, U8). Both runs start held from one operating point of
the DC part, solved on the IP's own bias and regulator through a supply ramp with the pump's hold
asserted (review U9).

The figures come from a clean-clone `.ci/run` of b8be6a5 (`signoff run signoff/fracn.toml`,
every bench side by side) at tt, unless a row says otherwise. The clean-clone run of fe2173d repeated the tuning,
blocks and spur figures at tt (frac_spur_dbc −42.37 dBc, ref_spur_dbc −48.58 dBc, step errors 0,
select margin 214.5 ps) and gave the loop figures named below. The model's rows take their
parameters from the block decks of the same bench run, and the pump's curves come from its pulse
deck (review T4).

The results at tt are listed in the following table.

| figure | value at tt | run | source |
|---|---|---|---|
| tuning range, −40 °C (f_min_ghz, f_max_ghz) | 1.318 to 4.969 GHz | tuning | schematic |
| tuning range, 125 °C | 1.170 to 4.174 GHz | tuning | schematic |
| least band overlap, −40 / 125 °C | 69.7% / 66.3% | tuning | schematic |
| end bands at vmid, fine at mid, −40 °C (f_vmid_low_ghz, f_vmid_high_ghz) | 1.567 and 4.830 GHz | tuning | schematic |
| end bands at vmid, 125 °C | 1.350 and 4.074 GHz | tuning | schematic |
| fine LSB, worst band, −40 / 125 °C | 0.564% / 0.532% of f | tuning | schematic |
| divider step errors, 64 transitions at 2.0 and at 3.2 GHz (step_errors) | 0 (slow 4, not met; fast 0) | spur | schematic |
| worst divider step error, 2.0 / 3.2 GHz | 1.54 / 3.27 ps (slow 5.21 / 33.8 ps; fast 1.74 / 1.94 ps) | spur | schematic |
| select margin after r2 falls, least of 64 transitions, 2.0 / 3.2 GHz (sel_margin_ps) | 314.5 / 214.5 ps (slow 347.2 / 242.4 ps; fast 288.2 / 193.0 ps) | spur | schematic |
| closed-loop −3 dB bandwidth over every N.F and both modes (bw_min_mhz, bw_max_mhz) | 2.85 to 3.67 MHz | blocks | model |
| least phase margin (pm_min_deg) | 59.2° | blocks | model |
| rms jitter 10 kHz to 40 MHz, phase-switched, worst N.F (jitter_ps) | 9.62 ps at N.F = 16.755 (limit 8 ps, not met) | blocks | model, estimate |
| rms jitter, fallback (jitter_fb_ps) | 10.36 ps at N.F = 16.2 | blocks | model, estimate |
| LOL flags in the 10 ms ramp, phase-switched / fallback | 47 / 32 (hand run of f5b8684; each a read of the V-to-I past its measured 1.9 V, U1, not met) | blocks | model |
| deterministic jitter for 20 mV of 1 MHz ripple (ripple_dj_ps, stretch) | 2.75 ps (stretch limit 2 ps, not met) | blocks | model |
| UP/DN charge mismatch of 0.6 ns pulses, codes 0 to 13, vctrl 0.9 to 1.9 V (cp_pulse_mismatch_pct) | 11.1% (plan 2%, not met) | blocks, pulse deck | schematic |
| output buffer, worst edge into 100 fF at 2.0, 2.6 and 3.2 GHz (outbuf_edge_ps) | 36.2 ps (slow 81.0 ps, not met; fast 22.7 ps) | outbuf | schematic |
| output buffer duty (outbuf_duty_min_pct, outbuf_duty_max_pct) | 48.7 to 49.5% (slow 42.2 to 48.6%, not met; fast 49.1 to 49.8%) | outbuf | schematic |
| worst fractional spur, systematic phase errors (frac_spur_dbc) | −42.4 dBc at N.F = 25.0078 | spur | model, edge delays from the step runs |
| reference spur, phase-switched (ref_spur_dbc) | −48.6 dBc (fallback: no figure, see below) | spur | model, pump pulses from transistors |
| output frequency error, last 64 reference cycles (freq_err_ppm) | 2.11 ppm (run of fe2173d) | loop, run A | schematic, oscillator and dividers behavioural |
| drift of the detector error, last two windows of 32 cycles (phase_drift_ps) | 0.71 ps | loop, run A | same |
| detector error at lock, at the end of the run (locked_error_ps) | 251 ps | loop, run A | same |
| 300 ps step: overshoot beyond the settled error (step_peak_ps) | 45.96 ps | loop, run A | same |
| 300 ps step: settling time to within 30 ps of the settled error (step_settle_ns) | 600.1 ns | loop, run A | same |
| 300 ps step in run A's configuration: overshoot and settling (model_step_peak_ps, model_step_settle_ns) | 50.4 ps and 496 ns (run of 26bf5ec) | loop | model |
| count errors, last ten reference cycles (count_errors) | 0 | loop, run B | schematic, every block on transistors, C and P from the whole logic |
| corrections of the wrong sign, last ten cycles (sign_errors) | 0 | loop, run B | same |
| power from VDDA and VDDD, last eight cycles (power_mw) | 77.98 mW | loop, run B | same |
| mean detector error, last ten cycles (locked_err_ps) | 2216 ps (start 251 ps) | loop, run B | same |

The model gives no reference spur in fallback that the IP holds. It takes the pump's pulses at
zero detector error, but in fallback the loop locks where the pump's net charge per cycle is
zero, away from zero error. A detector, pump and filter lock run on the IP's bias and regulator
read 0.187 mV of ripple on vctrl in fallback at tt (hand run, schematic, branch spur-pfd, not
landed), against 3.080 mV phase-switched in the same run. The row's limit is met in both modes.

The jitter estimate at the worst N.F (16.755 phase-switched, 16.2 in fallback) is split by source
in the following table (blocks bench of the `.ci/run` above, model on schematic parameters). The
ring's node noise is taken at the ISF's twenty points with every output and both shared lines
held, and each point's noise counts through the ISF at that point. The shared lines, the swing
loop's vbp and the itune line, count as a frequency modulation through their measured df/dV, and
they set the largest part of the miss (Design failures, "Blocks bench"). A reference filter in
the regulator brought its share to 2.20 ps and the total to 8.73 ps in a hand run of the blocks
bench, but it moved the loop bench's start off lock and is taken out again (Design failures,
section 5).

| source | phase-switched (ps) | fallback (ps) | budget (ps) |
|---|---|---|---|
| ring, its nodes | 4.20 | 4.27 | 2.5 for the ring |
| ring, its shared lines (vbp and itune) | 6.30 | 6.15 | in the ring's |
| LDO into the ring | 4.43 | 4.26 | 1.0 |
| band DAC, its reference and bias | 2.71 | 2.78 | 1.0 |
| R1 and V-to-I | 2.64 | 2.70 | 1.5 |
| pump and detector | 0.71 | 0.74 | 2.0 |
| multiplexer, retiming, converter | 0.66 | 0.67 | 0.5 |
| modulator quantisation | 0.50 | 4.13 | 1.0 / 3.5 |
| total | 9.62 | 10.36 | 3.9 / 5.2 |

The logic bench (`make logic-bench`, Verilator around the model on the test parameter set
tests/cases/model_params.txt) runs 15 cases. The case that ramps a ring by 16.5% moves the coarse
code and stands as a listed miss until tracking carries into the coarse bits (review T1, U1). In
the run of b8be6a5 the 14 cases before it ran with no failure and the Icarus reset test found no
unknown output. The pump's pulse deck measures the charge of UP and DN pulses at 125 MHz against
vctrl at every code of the pump table, and the model's pump takes those charges. UP's and DN's
charges differ by −1.8 to +10.8% at tt and −9.0 to −0.6% at slow over codes 0 to 13 and vctrl 0.9
to 1.9 V (pulse deck in hand runs, schematic), against the plan's 2% (T4, one attempt recorded).
Phase-switched mode now runs bleed code 2 (T15). The output buffer's bench meets its plan figures
at tt and fast and misses them at slow after four attempts (Design failures, section 6).

In the run of 26bf5ec the model's overshoot and settling time lay within 20% of run A's at tt
(9.70% and 17.35%); in the run of b8be6a5 the settling time did not. Run A's drift came from its start (review T17): ngspice's transient fallback left the
band DAC's 27 µs reference filter about 23 mV off its input. The loop's operating point now comes
through the supply ramp (`optran 1 1 1 10n 400u 20u`) with the pump's hold asserted, which leaves
both reference filters within 0.005 mV and the UP latch in its dump state, and runs A and B start
from its nodes held through Newton with the transient fallback off (benches/opstart.py). In a
hand run of commit dc6c72c at tt (schematic, a loaded machine) run A read 2.11 ppm, 0.71 ps of
phase drift, a step of 45.96 ps and 600.1 ns, and vctrl drifted −2.15 mV/µs before the step and
−0.07 mV/µs at its end; run B read 0 count and 0 sign errors and 77.98 mW. That run stopped before
its model half, so agree_settle stays open. Run A prints vctrl's drift over its last
64 cycles and over the 64 before the step (vctrl_drift_mv_us, vctrl_drift_before_step_mv_us).
Run B's detector error grows from its start to about 2 ns in its first cycles, because the
modulator's pipeline fills after the logic's configured start while run A divides without the
modulator's pattern (T5, not mended). Every count of the judged cycles matched the logic's C and
P, and every correction had the right sign.

The divider run at the fastest search setting (`make search-divider`) starts from the DC part's
operating point on the IP's own bias and regulator and from a running ring and divider path, and
refuses to count a ring that does not swing at its expected frequency (T3). In partial hand runs
at tt (schematic) it counted 28 ring periods for C = 26 at −40 °C (ring 4.89 GHz, six cycles),
from the counters' modulus loop, and 26 in all thirteen cycles at 125 °C (ring 4.04 GHz). The
ladder's first hop sat within 12 ps of its clock at both. A whole run takes 60 to 90 CPU minutes
a temperature, so the tuning bench runs it only by hand, and search_divider stays open. A
two-period reload decode in the counters, a retimer of tc and a rung r0x counted 26 in 32 cycles
at tt, −40 °C in a hand run, but they move the divider's latency and are not landed until run B
and the divider-step run are run against them (Design failures, section 12).

The spur bench's divider-step runs take the terminal count and the pointer from a bench driver
every 4 ring periods at 2.0 GHz and every 6 at 3.2 GHz, on the ring, the multiplexer with its
ladder and select register, the prescaler and both converters (review T9). Each run finds its
sequence's first edge by the pointer in the select register. The tune currents come from a
search on the ring at the run's corner, corrected on the ring from the step run's own start,
which runs 0.7 to 2% slower than the ring from its operating point (Design failures, section
11). In the clean-clone run of b8be6a5 (schematic) every transition held within T/16 at tt and
fast, with the rings within 0.14% of 2.0 and 3.2 GHz. At slow, with the ring at 3.1949 GHz,
four of the 64 transitions at 3.2 GHz missed T/16 (19.5 ps) by up to 33.8 ps, three of them as
pairs of opposite sign, so divider_steps stays open there. The same deck held every transition
at slow with the ring at 3.1698 GHz. At tt the model's spurs take the step runs' edge delays
over the shared block decks' parameters.

The divider bench (benches/divider_count.sp) runs the prescaler and the counters as the IP wires
them, clocked at 3.2 GHz through a stand-in of phmux's phase buffer (its 2.33 kΩ loads on a pair
whose tail is mirrored from ib_phmux), phmux's own input cells as its loads, on the bias block solved through the supply ramp, with C changed each
cycle over 22 to 29 and the ratios 25 to 27 of N.F = 25.6. Its rows hold at slow, where the
modulus loop is slowest: every cycle counts C, and mb crosses vref at least 80 ps ahead of the
prescaler's retiming clock. The counters' mc flop drives mc from its inverting node, so that
mc falls one stage after ck (review I24). The figures of its hand runs are in the following
table (signoff sim of commit 276c7f1, schematic, six runs side by side).

| corner, temperature | count errors of 16 (count_errors) | mb ahead of the retiming clock (mb_setup_ps) | CPU minutes |
|---|---|---|---|
| slow, −40 / 125 °C | 0 / 0 | 124.5 / 161.2 ps | 12.9 / 10.0 |
| tt, −40 / 125 °C | 0 / 0 | 279.0 / 269.0 ps | 13.0 / 10.7 |
| fast, −40 / 125 °C | 0 / 0 | 360.8 / 336.9 ps | 12.8 / 15.1 |

The tuning bench still feeds VREG and the 20 µA references from stand-in sources (review T2).
A fourth attempt ran the deck on the bias and the regulator on transistors at tt and slow,
125 °C, where the top band at vmid read 4.018 and 3.336 GHz (hand runs, schematic), but it
failed at fast and tt, −40 °C and took 15 to 20 CPU minutes a run (Design failures, section 11). Its
corner figures are therefore not yet the IP's own.


## Run time

The following table gives each bench's CPU minutes a corner in the clean-clone `.ci/run` of
26bf5ec (every bench side by side on 8 cores, empty HOME), as the benches print them from
ngspice's own process times. Wall minutes run from the bench's start to its last line. The
tuning and output buffer benches print no CPU minutes, so their wall minutes stand alone.

| bench | corner | CPU minutes | wall minutes |
|---|---|---|---|
| tuning | tt, slow, fast, −40 / 125 °C | not printed | 1 to 2 each |
| blocks | tt | 38.6 | 24 |
| loop | tt | about 78 (operating point 2.9, ring fit 12.1, probes 0.3 and 5.5, run A 26.7, run B 18.8, model decks 11.7) | 39 |
| spur | tt | 29.9 (tune 2.8, steps 6.3 and 7.4, model decks 13.4) | 24 |
| spur | slow, fast | 15.8, 21.7 | 19, 23 |
| divider | slow, −40 / 125 °C | 14.4 / 10.6 | 14 / 10 |
| outbuf | tt, slow, fast | not printed | under 2 each |
| logic | none | no ngspice | under 1 |

The blocks and loop benches at slow and fast and the spur bench's eight mismatch samples refuse
at once with their pending reasons. The whole `.ci/run` took 44 minutes, under the limit of 100
and over the aim of 30; it ended SIGNOFF OPEN with 15 of 42 specification items passed (the
divider bench's two rows among them) and the fault caught. The loop bench sets it, its chain
39 wall minutes, still over section 9's 35 (pending key loop-chain-budget). The earlier run of
fe2173d took 93 minutes with nearly the same benches on a more loaded machine, so these minutes
depend on the machine's load. In the run of 26bf5ec the loop bench's model half ran through at
tt for the first time since its start moved to the supply ramp; agree_peak and agree_settle stay
open, since the loop bench runs at tt alone. Run B read 0 count and 0 sign errors and 77.96 mW.

Benches now share no deck and keep no cache (review U4). Each bench runs the decks of its own
command's key list: the blocks bench the rows list at nice 10, the spur bench's model half at tt
the spur list with its step runs' edge delays given (the pulse, detector, pump, regulator,
window, filter and 27 °C tune decks), and the loop bench's model half the step list beside run
A. The loop bench no longer runs run A again to the step. Every bench's time-out is under 100
minutes.


## Swap series

The swap series runs run A with one block behavioural at a time (its stand-in of
benches/behav/), every other block as in run A. The ring and the dividers are behavioural in
every run A and on transistors together in run B. Each run was made by hand at tt with the
command that `make loop-swaps` runs for its block, on the sources of the last landing (145fbbf),
up to eight runs side by side, before the second review's circuits and the whole logic. The bias and regulator runs take the ring fit of run A in the CI run of 3d1fc13,
since the ring bench needs their transistors.
All figures are schematic figures with the named block behavioural. The runs are listed in the
following table.

| block behavioural | freq_err_ppm | phase_drift_ps | locked_error_ps | step_peak_ps | step_settle_ns | settle_before_step_ps |
|---|---|---|---|---|---|---|
| bias | 0.37 | 0.06 | 211 | 5.9 | 208 | 636 |
| ldo | 0.29 | 0.01 | 227 | 7.1 | 192 | 303 |
| banddac | no operating point | | | | | |
| v2i | no operating point | | | | | |
| vwin | 26.7 | 2.09 | 197 | 50.7 | 608 | 1.6 |
| pfd | 2.33 | 1.82 | 171 | 49.0 | 456 | 14.0 |
| cp | 0.69 | 0.08 | 161 | 89.4 | 480 | 337 |
| lpf | 3.38 | 0.01 | 163 | 102.6 | 896 | 415 |
| cml2cmos | 0.04 | 0.03 | 210 | 35.0 | 440 | 12.4 |
| outbuf | 1.89 | 0.05 | 197 | 49.6 | 592 | 11.6 |

With the band DAC's or the V-to-I's stand-in the loop's operating point has no solution, so the
series does not run through (signoff/pending). With the bias's, the regulator's, the pump's or
the filter's stand-in the loop had not settled before the step (settle_before_step_ps of 300 to
640 ps). Its cause is not found yet, and the step figures of those runs are not comparable with
run A's.

## Set-up

Two commands, from the project's root, after `.ci/run`'s installs (or on this machine as it is):

    make loop     # the main job: the typical-corner loop, runs A and B and the model's step
    make test     # the tests: the logic's lint, synthesis, reset and sequence tests, and the
                  # measuring code's and the model's tests (ctest)

`make logic-bench` runs the logic bench and the Icarus reset test, `make search-divider` the tuning
bench with the divider at the fastest search setting (75 to 105 minutes at each of −40 and 125 °C),
`make loop-settle` run A alone, `make -j8 loop-swaps` the swap series (run A with one block
behavioural at a time), and `make loop-whole` tries the whole transistor loop in one run, which
would take about 13 hours (Design failures). Every bench runs through `signoff sim`, which gives it
the corner's models. `.ci/run` installs what the build needs (make, NumPy, CMake, g++, FFTW,
doctest), builds everything from source, runs `make test`, then `signoff run` on each configuration
in signoff/, and prints signoff/pending.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`).
`signoff run signoff/fracn.toml` runs the benches of the specification at the typical, slow and
fast corners and holds every figure to the locked limits (signoff/fracn.limits.toml, a copy of
the locked file). Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means that everything that failed is listed, with its reason, in signoff/pending, which
`.ci/run` prints: the rows not met yet and the parts of the specification not built yet.

## Layout of the project

| folder | holds |
|---|---|
| blocks/ | one SPICE subcircuit a leaf block (Block interfaces gives their ports) |
| top/ | fracn_top.sp, the IP's analog part wiring the blocks |
| benches/ | ngspice decks, the bench driver (benches/measure, with benches/blocks.py for the block decks), behavioural stand-ins (benches/behav/), the device tables' script |
| rtl/ | the logic in SystemVerilog, and rtl.mk (its build and tests) |
| model/ | the C++ measuring library and its tool, the loop model around the Verilated logic, the logic bench, and their tests (CMake) |
| layout/, flow/ | the phmux layout script and the OpenROAD configuration (not built yet) |
| signoff/ | fracn.toml, the limits copy, pending |
| tests/ | test inputs (tests/cases), fault patches (tests/faults), the logic's testbenches (tests/rtl) |
| doc/ | block interfaces, the design review table (design_review.rst), design failures, the measuring code and the loop model |
