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
schematic or an extracted layout. All are schematic figures: no block is drawn yet and the loop
model is not built yet. ngspice has no periodic noise analysis and its devices are silent in a
transient, so no figure here is random jitter.

The loop bench takes the specification's two-run form, because the whole transistor loop would
take about 13 hours a corner on this machine (R10, recorded in Design failures under "Run
time"). Run A settles the loop with the oscillator and the dividers behavioural, fitted at the
corner to the ring bench, and every other block on transistors. It starts from preset codes and
a preset control voltage with a 500 ps reference phase error, runs 1.0 µs, takes a 300 ps
reference phase step and runs 2.6 µs more. Run B has every block on transistors, the
phase-switched divider in the loop and the logic's C and P through d_cosim. It starts in lock
from run A's state just before the step and runs thirteen reference cycles, and the last ten are
judged. Its ring and divider path start from a state that they reach running, because ngspice
finds no operating point for them in the whole deck (Design failures).

The results at tt are listed in the following table.

| figure | value at tt | run | source |
|---|---|---|---|
| tuning range, −40 °C (f_min_ghz, f_max_ghz) | 1.318 to 4.969 GHz | tuning bench | schematic |
| tuning range, 125 °C | 1.170 to 4.174 GHz | tuning bench | schematic |
| least band overlap, −40 / 125 °C | 69.7% / 66.3% | tuning bench | schematic |
| end bands at vmid, fine at mid, −40 °C (f_vmid_low_ghz, f_vmid_high_ghz) | 1.567 and 4.830 GHz | tuning bench | schematic |
| end bands at vmid, 125 °C | 1.350 and 4.074 GHz | tuning bench | schematic |
| fine LSB, worst band, −40 / 125 °C | 0.564% / 0.532% of f | tuning bench | schematic |
| Kvco at the band nearest 3.2 GHz, −40 / 125 °C | 359 / 249 MHz/V | tuning bench | schematic |
| divider step errors, 64 transitions at 2.0 and at 3.2 GHz (step_errors) | 0 | spur bench | schematic |
| worst divider step error, 2.0 / 3.2 GHz | 1.72 / 3.64 ps | spur bench | schematic |
| output frequency error, last 64 reference cycles (freq_err_ppm) | 3.64 ppm | loop bench, run A | schematic, oscillator and dividers behavioural |
| drift of the detector error, last two windows of 32 cycles (phase_drift_ps) | 0.39 ps | loop bench, run A | same |
| detector error at lock, at the end of the run (locked_error_ps) | 197 ps | loop bench, run A | same |
| 300 ps step: overshoot beyond the settled error (step_peak_ps) | 48.0 ps | loop bench, run A | same |
| 300 ps step: settling time to within 30 ps of the settled error (step_settle_ns) | 600 ns | loop bench, run A | same |
| shift of the settled error across the step (step_baseline_shift_ps) | 72 ps | loop bench, run A | same |
| count errors, last ten reference cycles (count_errors) | 0 | loop bench, run B | schematic, every block on transistors, C and P from the logic |
| corrections of the wrong sign, last ten cycles (sign_errors) | 0 | loop bench, run B | same |
| power from VDDA and VDDD, last eight cycles (power_mw) | 67.0 mW | loop bench, run B | same |
| mean detector error, last ten cycles (locked_err_ps) | 1222 ps (first compared error 6 ps) | loop bench, run B | same |

Every figure in the table comes from one `.ci/run` on a clean clone of this landing (`signoff
run signoff/fracn.toml`, tt; the tuning bench at −40 and 125 °C): the tuning and divider-step
benches on transistors, run A with its oscillator fitted by its own ring bench in the same run,
and run B from run A's state in the same run. That `.ci/run` took 60 minutes on this machine's 8
cores, most of it the loop bench (run A 41 minutes, beside it run A again to the step 14 minutes
and run B 23 minutes) and the divider-step runs (55 minutes, side by side). The plan's aim of 30
minutes is not met (Design failures, "Run time"). The same run met the rows range_low,
range_high, band_overlap, search_low and search_high at every corner and both temperatures,
divider_steps at tt, lock_typical, lock_phase_typical and power, and lock_count and lock_sign at
tt (these two stay open at slow and fast, where the loop has no preset start yet).

Run B's detector error grew from 6 ps at its first compared edge to about 1.5 ns in its first
cycles and was falling back by 30 to 130 ps a cycle when it ended. The logic's configured start
clears the modulator, whose pipeline then fills with carries, while run A divides by N.F without
the modulator's pattern. Its reference edges also arrive about 120 ps later than run A's settled
error of 125 ps asks, delayed by the reference's input path (Design failures). Every count of the judged cycles matched the logic's C and P, and every
correction had the right sign.

## Swap series

The swap series runs run A with one block behavioural at a time (its stand-in of
benches/behav/), every other block as in run A. The ring and the dividers are behavioural in
every run A and on transistors together in run B. Each run was made by hand at tt with the
command that `make loop-swaps` runs for its block, on this landing's sources, up to eight runs
side by side. The bias and regulator runs take the ring fit of run A in the CI run of 3d1fc13,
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

`make logic-bench` runs the logic bench and the Icarus reset test, `make search-divider` the
tuning bench with the divider at the fastest search setting (about 32 minutes), `make
loop-settle` run A alone, `make -j8 loop-swaps` the swap series (run A with one block behavioural
at a time), and `make loop-whole` tries the whole transistor loop in one run, which would take
about 13 hours (Design failures). Every bench runs through `signoff sim`, which gives it the
corner's models. `.ci/run` installs what the build needs (make, NumPy, CMake, g++, FFTW, doctest),
builds everything from source, runs `make test`, then `signoff run` on each configuration in
signoff/, and prints signoff/pending.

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
