# Review table

Each finding of the design reviews of the plan, and the test or run of the project that covers
it, or the part still to be built that will cover it. A finding is covered only where the named test
exists and runs; "pending" says it does not yet. Figures named here are in the README's table
with their runs.

## First review (design-review findings R1–R10)

| # | finding | fix in the plan | covered by | state |
|---|---|---|---|---|
| R1 | Retiming wraps in the wrong place; race at P = 4 | quadrature ladder r4, r6, r0, r2; final flop on φ_P with data from the rung half a period ahead | `signoff` row `divider_steps` (spur bench: benches/spur_steps.sp, all 64 pointer transitions at 2.0 and 3.2 GHz, ring and phmux transistors); row `lock_count` (loop bench, run B: every count of the last ten reference cycles against the logic's C and P, ring and divider on transistors) at tt; slow and fast pending | see README |
| R2 | P applied one cycle before C | the logic registers p ← P[m+1], c ← C[m+2] at DIVCLK edge m; the select register takes P after edge m+1 | RTL sequence test `make test-rtl` (registration checks, tests/rtl/tb_fracn_seq.sv); row `lock_count` on transistors (run B) at tt; the logic fault "C and P a cycle apart" is caught by the RTL sequence test on a scratch copy (not yet a `[[fault]]` entry: the logic bench around the model is a later part) | partly pending |
| R3 | DIVCLK logic has far less than 8 ns | pipelined modulator and pointer (rtl/fracn_mash.sv, rtl/fracn_ptr.sv); C and P from flops | a trial synthesis on the slow Liberty at 3.0 ns (rtl/; not the stock flow); rows `flow_divclk_period`, `flow_setup` need the OpenROAD flow (not built yet) | pending |
| R4 | "Bandwidth" undefined | bandwidth = closed-loop −3 dB of reference phase to output phase with the detector's sampling delay | rows `bandwidth_min`, `bandwidth_max`, `phase_margin` need the loop model (not built yet) | pending |
| R5 | Fractional spur budget misses its row | worst DFT component of the phase-error pattern ≤ 1.45 ps; ≥ 4 unit devices in ring and mux pairs | ring and phmux pairs are four unit npn13G2 each (blocks/ring.sp, blocks/phmux.sp); rows `frac_spur`, `frac_spur_corners` need the model (not built yet) | pending |
| R6 | Bias noise and supply ripple reach frequency one-to-one | RC low-pass ≤ 10 kHz on the band DAC's reference; V-to-I fed from the filtered domain | blocks/banddac.sp and blocks/v2i.sp carry the filters; rows `jitter`, `ripple_dj` need the model (not built yet) | pending |
| R7 | Lock window ignores the detector's minimum pulse | pe_ok judges the edge-to-edge time | blocks/pfd.sp (pe_ok from the XOR of up and dn against a delay); its bench benches/pfd_*.sp prints the window; rows `ramp_lock*` need the model (not built yet) | pending |
| R8 | Ring stages unequally loaded | twelve always-on phase buffers; every stage sees three identical buffers | blocks/phmux.sp (phmux_phbuf ×12; prescaler and output buffer fed from buffered phases); the spur bench's per-P edge delays; row `frac_spur_corners` needs the model | partly pending |
| R9 | Fallback reference spur at the limit | fallback with little or no bleed; bleed code per mode | blocks/cp.sp bleed<1:0>; rows `ref_spur`, `ref_spur_mismatch` need the detector-and-pump spur bench (not built yet) | pending |
| R10 | CI time of the whole transistor loop | measure it; two-run form if over 30 minutes | the whole loop was not run to its end: run B's measured cost a time point (the whole transistor deck) puts it at about 13 hours a corner (Design failures, "Run time"); the loop bench takes the two-run form, and CI runs run A and run B at tt (benches/measure loop); the 30-minute aim for CI is not met | partly open |

## Second review (cases found by reading the plan)

| case | finding | state | covered by |
|---|---|---|---|
| 1 | Band search measures at vmid with fine at mid; the range rows measure at the window edges, so a fast or slow ring can pass the range rows and still end the search at a code limit with CAL_ERR | held for the plan; fixed in the oscillator's design | the tuning bench prints f_vmid_low_ghz and f_vmid_high_ghz (band 0 and band 31, fine at mid, Vctrl at vmid); the locked rows `search_low` (≤ 2.0 GHz) and `search_high` (≥ 3.2 GHz) hold them at every corner and both temperatures |
| 2 | The select register may change while rung r2 is still high, so bit skew can make a false divider edge | held for the plan; fixed in phmux | blocks/phmux.sp clocks its select register after r2 has fallen (its comment gives the margin); the spur bench's 64 transitions run through it; a bit-skew case is not simulated apart |
| 3 | Band search can select ring codes faster than the prescaler must divide | held for the plan; the rule is in the prescaler's and counters' descriptions (divide to the fastest ring code at every corner) | bench of the prescaler at the fastest ring code (benches/presc_*.sp) at tt; at slow and fast, and the band search itself, pending (later parts) |
