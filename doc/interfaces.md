# Block interfaces

How the leaf blocks of `blocks/` meet. `top/fracn_top.sp` wires them exactly so; every block
bench drives a block through these levels and loads it with its real next stage.

## Supplies and conventions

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

## Blocks and ports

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
| `phmux` | `vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc p2 p1 p0 ib ck0_p ck0_n ck2_p ck2_n div_p div_n` | twelve always-on phase buffers (for each stage: two for the multiplexer, one auxiliary), the TC retimer on `pck`, the φ4/φ6/φ0/φ2 ladder, 8:1 CML mux, CML select register, final flop on φ_P; `ck0` (φ0, buffered) feeds the prescaler, `ck2` (φ2, buffered) the output buffer |
| `presc` | `vdda vddd vss ck_p ck_n mc ib pck_p pck_n` | CML 2/3 prescaler; `mc` (VDDD CMOS) high = divide by 3 |
| `counters` | `vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 ib mc tc` | pulse-swallow counters (TSPC) with a `cml2cmos` inside for `pck`; C = 2·PC + S with PC = C>>1 and S = C&1; `tc` (VDDD CMOS) is the terminal-count pulse |
| `cml2cmos` | `vdda vddd vss in_p in_n ib out` | VDDA CML to VDDD CMOS, duty 45–55% |
| `outbuf` | `vdda vddd vss in_p in_n ib clkout` | CML to 1.2 V CMOS output driver, 100 fF load |

`top/fracn_top.sp` adds the kit input buffer for REFCLK and leaves the logic's ports (`c*`, `p*`,
`b*`, `icp*`, `bleed*`, `hold`, `en`, `wsel`) and its inputs (`divclk`, `refclk`, `pe_ok`,
`vc_hi`, `vc_lo`) as ports of the IP.

## Division timing (architecture section 2, R2, R3)

Edge n is the n-th rising edge of DIV (and of DIVCLK, its CMOS copy). C[n] and P[n] act on the
same edge n: period[n] = C[n]·T + (P[n] − P[n−1])·T/8.

- **The logic** registers, at DIVCLK rising edge m, `c<5:0>` ← C[m+2] and `p<2:0>` ← P[m+1]
  (P passes one more register than C). Both settle within 0.5 ns of the edge.
- **The counters** load `c<5:0>` at the reload that starts a cycle: the terminal count of cycle
  m+1, which makes edge m+1 arrive at DIVCLK 1.5–2.5 ns later. They take C[m+2] there.
- **tc** (counters to phmux) changes only after a rising edge of `pck` (through the counters'
  own converter and flops); it is high for one `pck` period, and phmux samples it on the next
  rising edge of `pck` (CML). So it must settle within one `pck` period (625 ps at 3.2 GHz).
- **The select register** in phmux takes `p<2:0>` after edge m+1 once every ladder rung is low
  again (at least T/2 after the last rung, r2, has fallen; second review, case 2) and well before the
  next terminal count. It takes P[m+2] there, which shapes edge m+2.
