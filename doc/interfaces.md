# Block interfaces

How the leaf blocks of `blocks/` meet. `top/fracn_top.sp` wires them exactly so; every block
bench drives a block through these levels and loads it with its real next stage.

## 1. Supplies and conventions

| net | level | notes |
|---|---|---|
| `vdda` | 3.3 V ±5% | analog supply: bias, LDO, pump, window comparators, CML blocks on VDDA |
| `vddd` | 1.2 V ±5% | logic supply: PFD, counters, CMOS outputs of the converters, the logic |
| `vreg` | 2.2 V from `ldo` | ring, band DAC, V-to-I (R6: nothing on the ring's side reads raw VDDA) |
| `vss`  | 0 V | one ground; every block's substrate and wells tie to it |

- Subcircuit port order starts with the supplies the block uses, in the order `vdda vddd vreg vss`
  (only those it uses), then inputs, then outputs, as in the table below.
- **Codes and logic signals** are 1.2 V CMOS (VDDD) and come through kit cells (a d_cosim bridge drives
  a kit buffer, `sg13g2_buf_1`, in the loop deck). A block on VDDA or VREG level-shifts them itself.
- **Bias currents** `ib_*` are 20 µA at tt, sourced by `bias` from VDDA (current flows out of
  `bias` into the receiving block, which sinks it into its own diode-connected device to `vss`).
  The receiving node sits between 0.5 V and 2.0 V. Each is vbg/R_rppd, so pump current and V-to-I
  gain track the filter's resistor.
- **Ring CML** (`ph*`): on VREG, high level ≈ VREG, single-ended swing 0.30–0.40 V, so common mode
  ≈ 2.0 V. Each ring pair sees only the three phase buffers of `phmux` for that stage (R8).
- **VDDA CML** between blocks (`ck0_*`, `ck2_*`, `pck_*`, `div_*`): collector-load levels,
  high ≈ VDDA, single-ended swing 0.30–0.45 V (common mode ≈ VDDA − 0.2 V). The receiver does
  any level shift (emitter followers) itself.
- **Wire loads**: each block carries the estimated load of its own internal wires, and
  `top/fracn_top.sp` the load of each wire between blocks, as the kit's `cparasitic`.

## 2. Blocks and ports

| block | ports (in order) | function |
|---|---|---|
| `bias` | `vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob` | npn13G2 bandgap `vbg` (1.2 V), ten 20 µA outputs (vbg/R_rppd) |
| `ldo` | `vdda vss vbg ib en vreg vmid` | VREG 2.2 V, 0–9 mA; `vmid` 1.4 V (the middle of the Vctrl window) from a divider of VREG; `en` (VDDD level) high = on |
| `ring` | `vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n` | 4-stage differential npn13G2 CML ring; its tail currents mirror the current sunk at `itune` (about 400 µA at 3.2 GHz); φk = `phk_p`, φ(k+4) = `phk_n` |
| `banddac` | `vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib itune` | linear current DAC sourcing into `itune`; `b8..b4` coarse, `b3..b0` fine; reference RC-filtered ≤ 10 kHz (R6) |
| `v2i` | `vreg vss vctrl vmid ib itune` | sources I0 + Gm·(vctrl − vmid) into `itune`; Gm set by an rppd |
| `vwin` | `vdda vddd vss vctrl ib vc_hi vc_lo` | `vc_hi` = vctrl above 1.8 V, `vc_lo` = below 1.0 V, hysteresis ≥ 20 mV, outputs VDDD CMOS |
| `pfd` | `vddd vss ref div wsel up upb dn dnb pe_ok` | tri-state PFD of kit flops with a reset delay ≥ 150 ps; `pe_ok` high when the edge-to-edge time of the last cycle was inside the window that `wsel` picks (0 phase-switched, 1 fallback) |
| `cp` | `vdda vddd vss up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib vctrl` | cascoded pump, Icp = 80 + 11.33·code µA; bleed sinks a share of Icp from `vctrl`; `hold` ties vctrl to vmid |
| `lpf` | `vctrl vss` | R1 rppd in series with C1 cap_cmim, C2 cap_cmim in parallel |
| `phmux` | `vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib ck0_p ck0_n ck2_p ck2_n div_p div_n` | twelve always-on phase buffers (for each stage: two for the multiplexer, one auxiliary), the TC retimer on `pck`, the ladder r4, r6, r0, r2, r4', r6' clocked from phase-buffer followers with equal dummy clock loads on stages 1 and 3, 8:1 CML mux, CML select register clocked by the fall of r6' from `ps<2:0>`, final flop on φ_P; `ck0` (φ0, buffered) feeds the prescaler, `ck2` (φ2, buffered) the output buffer |
| `presc` | `vdda vddd vss ck_p ck_n mc ib pck_p pck_n` | CML 2/3 prescaler; `mc` (VDDD CMOS) high = divide by 3 |
| `counters` | `vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib mc tc ps2 ps1 ps0` | pulse-swallow counters (TSPC) with a `cml2cmos` inside for `pck`; C = 2·PC + S with PC = C>>1 and S = C&1; `tc` (VDDD CMOS) is the terminal-count pulse; the P shadow register `ps<2:0>` takes `p<2:0>` on the reload clock beside C |
| `cml2cmos` | `vdda vddd vss in_p in_n ib out` | VDDA CML to VDDD CMOS, duty 45–55% |
| `outbuf` | `vdda vddd vss in_p in_n ib clkout` | CML to 1.2 V CMOS output driver, 100 fF load |

`top/fracn_top.sp` adds the kit input buffer for REFCLK and leaves the logic's ports (`c*`, `p*`,
`b*`, `icp*`, `bleed*`, `hold`, `en`, `wsel`) and its inputs (`divclk`, `refclk`, `pe_ok`,
`vc_hi`, `vc_lo`) as ports of the IP.

## 3. Division timing (architecture section 2, R2, R3)

Edge n is the n-th rising edge of DIV (and of DIVCLK, its CMOS copy). C[n] and P[n] act on the
same edge n: period[n] = C[n]·T + (P[n] − P[n−1])·T/8.

- **The logic** registers, at DIVCLK rising edge m, `c<5:0>` ← C[m+2] and `p<2:0>` ← P[m+2]
  from the same edge (S4). Both settle within 0.5 ns of the edge.
- **The counters** load `c<5:0>` at the reload that starts a cycle: the terminal count of cycle
  m+1, which makes edge m+1 arrive at DIVCLK 1.5–2.5 ns later. They take C[m+2] there.
- **tc** (counters to phmux) changes only after a rising edge of `pck` (through the counters'
  own converter and flops); it is high for one `pck` period, and phmux samples it on the next
  rising edge of `pck` (CML). So it must settle within one `pck` period (625 ps at 3.2 GHz).
- **The P shadow register** in the counters takes `p<2:0>` at the same reload as C, so C[m+2]
  and P[m+2] are taken at one moment.
- **The select register** in phmux copies the shadow `ps<2:0>` at the fall of rung r6', which
  comes half a period after the last rung, r2, has fallen, so every rung is low while a select
  bit moves (second review, case 2). It holds P[m+2] from there, which shapes edge m+2.

## 4. Logic registers

The logic's register block is an APB slave on REFCLK with no wait states (`pready` is always
high). Words sit at byte addresses that are multiples of 4. A write is taken in the access phase.
A write whose value is out of range is refused: the register keeps its old value, `pslverr` is
asserted in that access phase and STATUS.refused is set. An access to an address that holds no
register reads zero and asserts `pslverr` without setting STATUS.refused. The registers are listed
in the following table.

| addr | name   | bits    | field      | reset    | access | meaning |
|------|--------|---------|------------|----------|--------|---------|
| 0x00 | CTRL   | 0       | start      | 0        | rw     | start-up runs while set; clearing it returns the sequencer to idle |
|      |        | 1       | fallback   | 0        | rw     | 1 selects the pulse-swallow fallback mode |
|      |        | 2       | manual     | 0        | rw     | band taken from BAND, no search and no drift tracking |
|      |        | 3       | track      | 1        | rw     | drift tracking on |
| 0x04 | NF     | 28:24   | N          | 20       | rw     | integer part of N.F |
|      |        | 23:0    | F          | 0        | rw     | fractional part, N.F = N + F/2^24 |
| 0x08 | BAND   | 8:0     | band       | 0x108    | rw     | manual band code, [8:4] coarse and [3:0] fine |
| 0x0C | SETTLE | 15:0    | settle     | 12500    | rw     | REFCLK cycles of the settle wait (12500 is 100 us) |
| 0x10 | STATUS | 0       | lock       | 0        | ro     | loop locked |
|      |        | 1       | lol        | 0        | w1c    | loss of lock seen (sticky) |
|      |        | 2       | cal_err    | 0        | ro     | calibration cannot succeed, sequencer stopped |
|      |        | 3       | refused    | 0        | w1c    | a write was refused (sticky) |
|      |        | 7:4     | state      | 0        | ro     | sequencer state, see below |
|      |        | 15:8    | lol_count  | 0        | ro     | losses of lock, saturating at 255 |
|      |        | 24:16   | band_now   | 0x108    | ro     | band code on the `band` port |
| 0x14 | PUMP   | 3:0     | icp        | 5        | rw     | pump current code used when manual is set |
|      |        | 5:4     | bleed      | 0        | rw     | bleed code used when manual is set |
|      |        | 8       | manual     | 0        | rw     | pump codes from this register instead of the table |

The following writes are refused. An NF word is refused when N.F lies below 16.0 or above 25.6.
Because 25.6 has no exact 24-bit fraction, the largest accepted word is N = 25, F = 0x99999A
(10066330), which is 25.6 rounded up to the next step. A BAND word is refused when it exceeds 511.
A SETTLE word is refused when it is below 12500 or above 65535. Bits of CTRL and PUMP that hold no
field are ignored, and a write to STATUS only clears the sticky bits written with 1.

A write to NF or CTRL.fallback while the loop runs reaches the DIVCLK domain through the settings
handshake within about six cycles of each clock, so the modulator and pointer change to the new
word at once. The sequencer does not search again by itself after such a write.

The sequencer states read in STATUS.state are given in the following table.

| code | state    | hold | en | band on the port |
|------|----------|------|----|------------------|
| 0    | idle     | 1    | 0  | 0x108 |
| 1    | settle   | 1    | 1  | 0x108 |
| 2    | search   | 1    | 1  | the trial code |
| 3    | acquire  | 0    | 1  | the search result, or BAND in manual mode |
| 4    | locked   | 0    | 1  | as in acquire, then moved by drift tracking |
| 5    | stopped  | 0    | 1  | as at the calibration error |

The band search holds vctrl at vmid, holds the pointer at 0, clears the modulator and divides by
26. It sets one code bit per step from the top coarse bit, starting from coarse 16 and fine 8. Each
step waits 32 REFCLK cycles, counts DIVCLK edges over the next 256 and clears the trial bit when
the count times 26 exceeds 256·N.F. The coarse bits are decided with the fine code at 8, so the
fine code found is 8 to 15, and a frequency in the lower half of a coarse step ends at fine code 15
of the coarse code below, up to eight codes under the highest code whose frequency at vmid lies at
or below N.F times the reference. Drift tracking therefore starts with at most seven fine steps
up.

LOCK is set after pe_ok in 64 consecutive REFCLK cycles. Loss of lock is pe_ok false in 8
consecutive cycles, or no REFCLK edge in 8 DIVCLK cycles while locked. Either sets STATUS.lol,
counts it, clears LOCK and starts a new search (in manual mode the sequencer goes back to acquire
with the same band). The `lock` and `lol` ports also follow the DIVCLK watchdog directly, so they
move while REFCLK is absent. CAL_ERR is set when a search has ended with the band code at 0 or 511,
LOCK has not come within 1024 REFCLK cycles of the hold release and the comparator on that side
(`vc_lo` at 0, `vc_hi` at 511) is asserted. The sequencer then stops until CTRL.start is cleared.

Drift tracking runs while locked, with CTRL.track set and CTRL.manual clear. When `vc_hi` or
`vc_lo` has been asserted for 32 consecutive REFCLK cycles, the fine code moves up or down by one
and tracking waits 256 cycles. The coarse code is never changed by tracking, because the fine range
overlaps the next coarse step, and the fine code stops at 0 and 15.

The pump table sets the current code from the nine-bit band code in use, so that Icp follows the
band's frequency at vmid, about 6.49 µA per 125 MHz (135 µA at 2.6 GHz), with code k giving about
80 + 11.33·k µA. A slow or fast ring then locks a given N.F on a higher or lower band, and the
current moves against its tuning gain, which cancels the ring's spread to first order. The band
frequencies are those of the tuning bench at tt on the schematic, the mean of its −40 °C and
125 °C runs. The pump code is registered on REFCLK and follows every change of the band code
(search, drift tracking, manual band) one cycle later. The bleed code is 2 in the phase-switched
mode (2.55% of Icp, about 200 ps of detector offset, outside the modulator's ±156 ps at 3.2 GHz)
and 0 in fallback, and `wsel` follows CTRL.fallback. PUMP.manual replaces both codes by the
register's.

The first band code of each pump code is given in the following table, with the band's frequency
at vmid there. Band codes below 32 give code 0.

| icp code  | 1    | 2    | 3    | 4    | 5    | 6    | 7    | 8    | 9    | 10   | 11   | 12   | 13   |
|-----------|------|------|------|------|------|------|------|------|------|------|------|------|------|
| band code | 32   | 61   | 91   | 122  | 154  | 188  | 224  | 261  | 299  | 339  | 380  | 422  | 466  |
| f (GHz)   | 1.65 | 1.87 | 2.09 | 2.30 | 2.52 | 2.74 | 2.96 | 3.18 | 3.40 | 3.61 | 3.83 | 4.05 | 4.27 |

## 5. Model parameters (the blocks bench)

Each command of the loop model reads its own key list and fails only on a missing key of that
list: rows (the blocks bench), step (the loop bench's model half) and spur (the spur bench).
`fracn_model keys COMMAND` prints the list, a key ending in _## standing for its list _00, _01
and on. A bench runs, in its own run folder, only the decks that print the keys of its command's
list (benches/blocks.py, its table DECK_KEYS), one ngspice each, and copies those keys into
params.txt there. No bench reads another bench's decks, and no deck result is kept between
runs. A deck that fails, a key that no deck prints or a key that two decks print fails the
bench. The decks and their keys are listed in the following table.

| deck | keys | circuit and method |
|------|------|--------------------|
| blocks_tune (at −40, 27 and 125 °C) | ring_fit_a0/a1/a2_T, ring_fit_ilow_T, ring_fit_ihigh_T, dac_itune_T_cNN, dac_fine_lsb_T, v2i_gm_T, v2i_vlow_T, v2i_vhigh_T | the tuning bench's circuit; itune of every coarse code at fine 8 and vctrl = vmid from its DC sweep; the fit is the least-squares quadratic through its six transients, measured between their least and greatest tune currents (ilow, ihigh); the fine LSB is the coarse span over 496; the V-to-I slope is taken over vmid ± 50 mV at band 16, and its curve is measured between the DC sweep's ends of vctrl, 0.9 and 1.9 V (vlow, vhigh) |
| blocks_ring | ring_isf_NN, ring_qmax, ring_nodes, ring_supply_sens, ring_noise_white, ring_noise_flicker_NN, ring_point_white_NN, ring_point_flicker_NN, ring_vbp_sens, ring_itune_sens, ring_noise_vbp_NN, ring_noise_itune_NN | the ring at 3.2 GHz with the multiplexer's phase buffers; twenty kicks of 0.45 fC into ph0_p in one transient, each against an unkicked run; ph0_p's short-circuit noise with all eight outputs and both shared lines held by noiseless holds at the kicks' twenty points of one cycle; the shared lines' own noise and their frequency sensitivities |
| blocks_cp | cp_vgrid_NN, cp_up_NN, cp_dn_NN, cp_icp_NN, cp_bleed_NN | the pump with its bias and regulator, vctrl held by an ammeter; the DC curves at icp code 5 from 0.5 to 2.3 V (read, the model's pump takes the pulse keys), the code's DC current at vmid, the bleed at icp code 5 |
| blocks_cp_pulse, blocks_cp_widths | cp_pulse_vgrid_NN, cp_pulse_up_i_CC_NN, cp_pulse_up_q_CC_NN, cp_pulse_dn_i_CC_NN, cp_pulse_dn_q_CC_NN, cp_pulse_idle_CC | the pump with its bias and regulator, loaded by the loop filter, whose ground side steps vctrl through an ammeter; UP and DN pulses every 8 ns from the detector's output cells, at every code of the pump table (CC) and vctrl 0.3, 0.9, 1.4, 1.9, 2.5 and 3.0 V (NN); two widths (0.6 and 1.8 ns at the sources) give the current while a pulse lasts and its edge charge, less the idle charge; cp_pulse_idle is a code's idle charge of a period at the level nearest vmid; the widths deck checks the line from 0.4 to 8 ns at codes 5 and 13 (fracn_measure pump-pulses) |
| blocks_pfd_ps, blocks_pfd_fb | pfd_reset, pe_window_ps, pe_window_fb | the detector window bench, its two windows in two decks; each window is the narrower of its two signs |
| blocks_lpf | lpf_r1, lpf_c1, lpf_c2, f_ref | the filter's admittance at 1 kHz and 200 MHz |
| blocks_ldo | vmid, ldo_psrr_1m, noise_vreg_NN, noise_freq_NN | the regulator with its bias at a 9 mA load |
| blocks_vwin | vwin_lo, vwin_hi | the comparators on a slow ramp; each key is the asserting threshold |
| blocks_edge (2.0 and 3.2 GHz) | edge_delay_2g0_NN, edge_delay_3g2_NN, edge_slew | ring, multiplexer, prescaler, counters and converter at C = 16, P stepped by one each divider cycle by a counter of kit flops |
| blocks_noise_dac, _v2i, _cp, _edge | noise_dac_NN, noise_v2i_NN, noise_cp_NN, noise_edge_NN | .noise of each source at its bias point |
| blocks_ripple | ref_ripple_ps, ref_ripple_fb | detector, pump and filter near lock in both modes; the 125 MHz component of vctrl; no command reads it, so it runs by hand alone (--decks ripple) |

The noise grid is 1 kHz to 100 MHz at four points a decade (21 points) in every noise deck.

The step's list holds the pump's pulse keys at run A's code 8 alone, cp_icp_05, cp_icp_08 and
cp_bleed_02, pfd_reset, the filter's keys and f_ref, and the loop bench's own keys of the
following table, which no block deck prints.

| key | value and source |
|-----|------------------|
| loop_fit_a0, loop_fit_a1, loop_fit_a2 | run A's ring fit f(itune), as the loop bench's ring_fit returns it |
| loop_fit_ilow, loop_fit_ihigh | the ring fit's range, the least and greatest tune currents of its runs |
| loop_vctrl, loop_itune | the preset vctrl and the loop's tune current there, at the preset codes (DC point) |
| loop_v2i_gm, loop_v2i_vlow, loop_v2i_vhigh | the V-to-I's slope from two DC points of the loop's DC part at the preset vctrl ± 0.25 V, and those two voltages |

A curve read outside its measured range is a counted event of the model, never an exit. The
ranges are the V-to-I's (v2i_vlow to v2i_vhigh), the pump pulses' grid (cp_pulse_vgrid's ends)
and the ring fit's (ring_fit_ilow to ring_fit_ihigh). The temperature ramp counts each event as
a loss of lock. A word's lock run with an event is a lock failure, which the rows print as
lock_outside_curves besides lock_failures. The step prints its count as
model_step_outside_curves.

Several keys hold definitions that the key's name does not show.
- edge_delay is the whole latency from the φ0 edge that launches rung r0 to the divider's
  crossing, less P·T/8. It holds a common part of about 145 ps besides the per-P errors.
- ring_isf is Γ = Δφ·qmax/q at twenty points of a cycle, the first at the rising differential
  crossing of φ0. ring_qmax is the node's capacitance, from the voltage step of the kicks, times
  its single-ended swing. The ratio Γ/qmax is the measured one whatever qmax is.
- ring_noise_white is the least value of the node's mean noise table, its white floor. The table
  rises again toward 100 MHz, so its top value is not the white floor.
- ring_point_white_NN and ring_point_flicker_NN are the node's noise at the twenty points of
  ring_isf, the same instants after the rising crossing of φ0: the density at the mean table's
  white frequency, and the density at 1 kHz less it. The model weighs each by the ISF at its
  point (the effective ISF of cyclostationary noise).
- ring_noise_vbp and ring_noise_itune are the voltage noise of the swing loop's vbp line (itune
  held) and of the itune line, at bias point 0 with the outputs held. ring_vbp_sens and
  ring_itune_sens are df/dV of each line at 3.2 GHz, each taken over eight cycles of two
  transients: vbp moved by ±1 µA into it, itune by ±10 µA of tune current with the swing loop
  free. These lines reach every stage together, so the model counts their noise as a frequency
  modulation, not as node noise. The node's runs hold both lines, so that none counts twice.
- noise_cp is the pump's output noise with UP and DN both on (the reset pulse) at icp code 8
  and bleed 2, not weighted by the time that the sources conduct.
- noise_edge is the differential noise at the multiplexer's output follower (fk), the clock of
  the final flop, with a phase buffer and the three 2:1 levels before it, each at its balanced
  point; edge_slew is the slope of the same node at its crossing. The final flop and the
  converter are not in it, and the chain's gain at balance counts the early stages' noise in
  full, so the figure is an estimate that errs high.
- The decks of the tuning bench, the ring, the edge runs and the ripple take VREG, vmid, the
  20 µA references or the tune current from bench sources, as their own comments say.
