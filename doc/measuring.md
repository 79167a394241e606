# Measuring code

## 1. Design

Every figure that a bench prints, apart from a deck's own `.meas` lines, is made by one C++
library, fracnmeasure (model/measure/, namespace `fracn::measure`). The loop model links the same
library, so a figure of the model and the same figure of a transistor run come from the same
code. The bench driver benches/measure assembles decks, runs ngspice and calls the command-line
tool build/model/fracn_measure on the run's raw file. It copies the tool's `name = number` lines
and makes no figure itself. The driver exits non-zero when the tool is not built.

`make model` configures model/ with CMake (Release, -O2) and builds the library, the tool and the
tests into build/model. It needs cmake, g++, pkg-config, FFTW3 (libfftw3-dev) and doctest
(doctest-dev).

## 2. Library

The functions below are declared in model/measure/measure.hpp. Each one throws
`fracn::measure::Unmeasured` when its figure can't be made, so a missing input never reads as a
pass or a zero.

| Function | Result |
|----------|--------|
| `read_raw` | first plot of an ngspice raw file, binary or ascii, real or complex; names in lower case, `v(x)` read as `x`, `x#branch` as `i(x)` |
| `read_wrdata` | columns of a wrdata file, each vector with its own scale column |
| `column` | one vector by name |
| `crossings` | interpolated rising or falling crossings of a level |
| `sample`, `decode`, `cycles_at` | a vector at given times, a code from its bit vectors, edges counted at given times |
| `pair_edges` | each reference edge with the nearest divider edge inside the window |
| `count_errors` | VCO cycles of each judged divider cycle against C and P |
| `sign_errors` | sign of each vctrl correction against the sign of the detector error |
| `step_response` | overshoot beyond zero after the first zero crossing, settling time to 10% of the step |
| `phase_margin_deg`, `bandwidth_3db` | margin at unity loop gain (worst crossing), first -3 dB point of a closed loop |
| `integrate_rms_jitter` | rms jitter of a single-sided phase-noise table, log-log between points |
| `psd`, `spur_dbc` | Hann-windowed single-sided density (FFTW), tone level of a phase series in dBc |
| `mean`, `window_mean`, `polyfit` | averages and a least-squares polynomial |
| `highest`, `lowest`, `largest_magnitude` | worst-of pickers with the index of the worst |

A raw file throws when it is missing, when its binary block is shorter than its header says,
when a header line or flag is unknown, when a variable is missing from its list, or when an ascii
value is not a number.

Pairing throws when a reference edge has no divider edge within the window (half the reference
period) or when two reference edges would share one. A missing edge therefore stops the
measurement rather than shifting every later pair by one.

The count check follows the logic's timing. At divider edge m the logic has registered C[m+2] and
P[m+1], so divider cycle j must last C[j-2] + (P[j-1] - P[j-2])/8 VCO cycles, within 1/16 cycle.
The codes of each cycle are read at its middle.

## 3. Tool

The commands of fracn_measure are listed in the following table. Times are in seconds and
voltages in volts. Every output line is `name = number`, and the tool exits non-zero when a
figure can't be made.

| Command | Input | Output |
|---------|-------|--------|
| `loop-settle` | run A's raw file, `--vddd --tstop --tstep --nf` | freq_err_ppm, phase_drift_ps, step_peak_ps, step_settle_ns, settle_before_step_ps, step_baseline_shift_ps, locked_error_ps, first_error_ps |
| `settle-state` | run A to the step, `--vddd --tstop` | state_vctrl, state_nz, state_err, locked_start_err_ps |
| `loop-lock` | run B's raw file, `--vddd --vdda --tstop` | count_errors, sign_errors, sign_unjudged, power_mw, locked_err_ps |
| `loop-whole` | the whole loop's raw file, as `loop-settle` with `--vdda` | freq_err_ppm, phase_drift_ps, count_errors, step_peak_ps, step_settle_ns, settle_before_step_ps, step_baseline_shift_ps, first_error_ps, power_mw |
| `first-edge` | a probe run, `--level [--net] [--after]` | first_edge |
| `state` | a start run, optionally `--settled P,N --above V` | every node voltage at the last point, or at the last point where the pair differs by more than V |
| `ring-fit` | current, frequency and tune voltage of four points or more | fa, fb, fc, vit, rit, settle_ring_fit_err_pct |
| `total` | a name and counts | their sum |

The step figures are taken about the settled error, which is the mean of the last 32
comparisons. The run must stay within 10% of the step for its last 32 comparisons. In the whole
loop the modulator's accumulated pattern, read from C and P, is taken out of the detector error
first. Power is the mean of -(VDDA I(VDDA) + VDDD I(VDDD)) over the last 8 reference cycles of
run B and the last 64 of the whole loop.

## 4. Tests

`make test` runs the logic's tests and the measuring tests (ctest, doctest) and prints one totals
line. Each test holds a signal with a known answer: a sine's crossings and spur level, a type-2
loop's closed-form phase margin and -3 dB frequency, a flat and a sloped phase-noise table, a
damped cosine's overshoot, and synthetic raw files of run A, run B and the whole loop with known
step, count, sign and power figures. Pickers are tested with unequal values in both orders.
Missing, truncated and garbled raw files must throw. The raw files in model/tests/fixtures were
written by ngspice from the deck beside them.
