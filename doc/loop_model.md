# Loop model

## 1. Design

The loop model is an event-driven C++ model of the whole synthesizer loop with the Verilated logic
inside it. Its state is the voltage on each filter capacitor and the phase of the ring in cycles.
Between two events the pump current is constant, so the filter is advanced in closed form and the
ring's phase is its frequency integrated exactly over the segment. An event is a reference edge,
the end of a detector comparison, a divider edge, a reload of the counters, the fall of rung r6' or
the fall of DIVCLK. Every parameter comes from the blocks bench's parameter file at the corner.

The filter is C2 from vctrl to ground with R1 in series with C1 across it. For a pump current I the
charge on both capacitors grows as I·t, and the difference of their voltages relaxes towards
I·R1·C1/(C1 + C2) with the time constant R1·C1·C2/(C1 + C2). The control voltage is then a constant
plus a ramp plus one exponential, and the tuning current is linear in it.

The ring's frequency is f = a0 + a1·I + a2·I², where I is the band DAC's current for the code plus
the V-to-I's slope times (vctrl − vmid). The fine code moves the current by one fine LSB a step
about code 8. The phase over a segment is integrated in closed form, and a divider edge or a reload
is found as the time at which that phase reaches its count. A bench can scale the ring's frequency
by a factor for the fast and slow cases of the search rows.

The model is the library fracnmodel in model/, with the command-line tool build/model/fracn_model
and the tests model_tests, built by the same CMake project as the measuring library. CMake runs
Verilator on the logic's sources, so the build also needs Verilator 5. The cache variable RTL_DIR
points the build at another copy of the logic, for instance one with a planted fault.

## 2. Division

The counters reload at the terminal count, which the model places at an integer count of φ0
cycles. At the reload the counters take C and a shadow register takes P from the logic, which
registered them at the last DIVCLK edge. The select register copies the shadow at the fall of r6',
2.75 VCO periods after the divider edge that follows. The next divider edge comes when the phase
reaches the reload's count plus three cycles of the retiming ladder plus P/8, plus the per-P edge
error of the multiplexer bench, interpolated between 2.0 and 3.2 GHz. A divider period is
therefore C[n]·T + (P[n] − P[n−1])·T/8 plus the difference of two edge errors, as the architecture
gives in section 2.

A run of the loop bench's settling form divides at a constant ratio instead. Every divider period
is then exactly N.F VCO periods, with no pattern and no edge error.

## 3. Detector and pump

The detector is tri-state. A reference edge raises UP and a divider edge raises DN, and both reset
the measured reset delay after the later of the two. The pump is taken from the charge of single
UP and DN pulses at 125 MHz (T4): for each code of the pump table and each level of its vctrl
grid, the current while a pulse lasts and the charge that its edges add, from two widths of the
pulse deck. While UP or DN is high the pump drives its current at the code's curve, and when the
detector resets, the two pulses' edge charges land on C2. Codes above the table's last one scale
its curves by the DC currents of the code. Outside the grid the curves go on along the end
segments, and the currents never fall below zero. The pump's idle current of the pulse deck flows
at all times. The bleed pulls vctrl down at all times and scales with the pump's code.

The reference spur comes from the same pulses. At the lock point DN lasts the reset delay, and UP
lasts as long as it takes to return the bleed's and the idle charge of a period (or DN longer,
where UP's charge is the larger, which fallback meets with no bleed). The first harmonic of that
current, each pulse's current over its width and its edge charge at its fall, drives the filter's
impedance at 125 MHz. The ripple's peak V moves the frequency by Kvco·V, a phase index of
Kvco·V/f_ref, and the spur is 20·log10 of half of it. While the logic asserts hold, both filter
nodes sit at vmid.

The time error of a comparison is the divider edge less the reference edge, positive when the
divider is late. The detector's pe_ok is true when that error lies inside the lock window that
wsel selects, and it holds until the next comparison ends. The window comparators assert vc_hi
above the upper threshold and vc_lo below the lower one.

## 4. Logic in the loop

The logic is clocked only at the edges of REFCLK and DIVCLK, and its asynchronous inputs are
sampled at those edges. Verilator starts every flop at one, so that the first fall of rst_n is an
edge that the asynchronous resets see. The model holds the logic in reset until a bench releases
it, and then runs four reference cycles so that both clock domains leave reset before the first
bus transfer. Register transfers are APB on REFCLK, one setup and one access cycle each.

A bench can stop and restart the reference, shift every later reference edge by a step, set the
temperature and scale the ring. It reads the time error, the VCO phase and vctrl of every
comparison, the time of every divider edge with the C and P that made it, the band, icp and bleed
codes, LOCK, LOL, CAL_ERR and the number of LOL flags raised.

## 5. Parameters

The model reads the flat `name = number` file of the blocks bench. A line that is not of that
form, a value that is not a finite number, a key given twice and a missing key each stop the model
with a message that names the key. The tuning keys are read at −40, 27 and 125 °C and interpolated
linearly between them. Every other key is taken at the corner's own temperature.

The test parameter set is a test input built from the architecture's first-cut figures, not a
measured corner. It is written by its generator beside it in the tests' cases.

## 6. Figures

Every figure is the model's. The command line prints one `name = number` line a figure, and a
message on the error stream names the parameter file. Its commands are listed in the following
table.

| command | figures |
|---|---|
| rows | bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps, jitter_fb_ps, the jitter of each source, ramp_lol_events, ramp_lol_events_fb, ripple_dj_ps, lock_failures, lock_lost and their fallback lines |
| step | model_step_peak_ps, model_step_settle_ns, and with the transistor run's figures agree_peak_pct, agree_settle_pct |
| spur | frac_spur_dbc, frac_spur_edge_dbc, ref_spur_dbc, and the reference spur of each mode |

Each operating point is the model's own start-up at that word: reset, the N.F word and CTRL.start
written over the bus, the settle wait, band search and lock, then 20 µs of settling and 32768
recorded reference cycles. Bandwidth and phase margin come from the linear loop at that point, with
the pump current, the ring's gain and the V-to-I's slope at the point's vctrl, and the detector's
sampling delay of half a reference period. The words are the grid of 0.1 from 16.0 to 25.6 and
the words at every step of the logic's pump table, which is indexed by the band code. The model
finds the steps in the Verilated logic itself. It sets a manual band over the bus for every code
from 0 to 511, reads the icp output one REFCLK edge after the band output shows the code, and
marks each code b whose pump code differs from that of b − 1. For each step both bands, b − 1 and
b, give a word whose frequency N.F × f_ref is the band's frequency at vmid, from the band DAC and
the ring fit at 27 °C with the fine code the band code holds. Such words join the grid when they
lie inside 16.0 to 25.6. A word that never locks is counted in lock_failures. A word that
locks and then loses lock is counted in lock_lost, gives its bandwidth and phase margin at the
moment of LOCK, and has no jitter figure. Either count above zero makes the command exit with an
error once every figure is printed, because the jitter sweep is then incomplete.

Jitter is integrated from 10 kHz to 40 MHz. The ring, band DAC, V-to-I with R1 and LDO sources are
shaped by the loop's high-pass, the pump and edge-path sources by its low-pass. The pump's noise is
measured with UP and DN both on. In the loop both conduct for the reset delay and one of them for
the detector error besides, so its density is scaled by the reset delay plus half the mean detector
error, as a share of the reference period. That scaling holds for white noise, and the pump's
flicker noise, which would fall by the square of the share, is overstated by it. The ring's phase
noise is its node noise through the impulse sensitivity. The node noise is cyclostationary, so each
of the ISF's twenty points weighs the noise measured at the same point of the cycle (the effective
ISF): the white part is the cycle's mean of Γ²·S_white, and the flicker part is the mean table's
flicker (the table less its white floor) times (mean of Γ·√S_flicker)² over the mean of S_flicker,
both taken at the points. A constant noise gives Γrms² and the ISF's mean squared. The ring's
shared lines, the swing loop's vbp and the itune line, reach every stage together, so their noise
is a frequency modulation (source ring_lines): each line's voltage noise times its measured df/dV,
scaled to the carrier as the supply sensitivity is, over f². The node noise is measured with both
lines held, so neither counts twice. The quantisation line is the spectrum of the model's own VCO phase at the reference edges, which already
holds the modulator's sequence through the loop and any folding by the pump's curves. The worst word
is reported with its table by source.

The fractional spur is the highest tone of the pointer's pattern, at k·|Fr|·f_ref for k = 1 to 8,
in the spectrum of the VCO phase over fractional words at N = 16, 20 and 25 that include
near-integer ones. It holds the modulator's own tones as well as those of the per-P edge errors.
The edge errors' share alone is the same tone in the difference between the VCO phase of that run
and of a second run of the same word whose edge errors are set to zero at LOCK. Both runs share
their start-up to LOCK and so the logic's sequence and the recorded reference edges. A run without
edge errors from the start can lock on another reference cycle, and its recording would not line
up with the first.
The reference spur treats the peak ripple at the reference rate as a tone on
vctrl through the ring's gain, in both modes. The ramp locks at −40 °C and raises the temperature
to 125 °C over 10 ms at N.F = 16.0 and 25.6 and counts the LOL flags by the status register's
count, because the LOL output is sticky. The ripple figure is 20 mV at
1 MHz through the regulator's rejection and the magnitude of the ring's supply sensitivity, taken
as a constant share of frequency from its value at 3.2 GHz, less the loop's
suppression at 1 MHz, as a peak-to-peak time error. The sensitivity is negative, because the ring
slows as its supply rises. The step runs the loop bench's settling run:
N.F = 25.6 at a constant ratio, icp code 8, bleed code 2, the band of the model's own search, a
start error of 500 ps, 1 µs of settling and then the reference delayed by 300 ps. The step's time
is the first delayed reference edge, as in the transistor run, so that the first sample of the
response is the first stepped comparison.

## 7. Tests

The tests check the model against closed forms. A constant ratio must lock at N.F times the
reference, a step in the ring's frequency must settle where the ring fit puts it and follow the
linear loop's error, the divider periods with the logic must follow the division equations in both
modes, the first detector error must carry the sign of the start error and pull vctrl the right
way, a lost reference must raise LOL within 2 µs, and a first-harmonic pattern of edge errors must
give the spur of its phase modulation. A missing, garbled or non-finite key must stop the reader.

The pump steps read from the logic must agree with the pump code that the loop model's own bus
and clocks give at each step and between steps. On the test parameter set the word grid must hold
the grid of 0.1 and the words of both bands at every step whose words lie inside the range.

The step's first sample after the step must be the first delayed edge, near the full step, on
the test set and on a parameter set of the blocks bench. Edge errors common to every P must leave
the runs with and without them aligned and give no edge spur. The ripple's time error must be the
same for either sign of the supply sensitivity, and a pump that conducts for a quarter of the cycle
must give half the jitter of one that conducts all the cycle. The ring's effective ISF must give
the stationary answer for a constant noise, nothing for a noise that is zero wherever the ISF is
not, and half for a noise on half the cycle; the shared lines' jitter must follow its closed form.

With the logic in the loop, a word in fallback must hold lock while its detector error crosses
zero, and a phase-switched loop at N.F = 25.6 must raise no LOL over the temperature ramp.

## 8. Limits

The window comparators have no hysteresis in the model, and the regulator's enable is not
modelled. A count below 2 from the logic stops the counters, which try again one VCO cycle later.
The fallback reference spur is taken on the phase-switched operating point of the same word.
