* logic_demo: the logic through d_cosim (benches/logic.inc) at N.F = 25.6, phase-switched
*
* Run by `make logic-demo` (it builds the library, links build/cosim/fracn_cosim.so and copies
* tests/cases/logic_demo_presets.txt as presets.txt into the run folder, then calls benches/sim):
* presets N = 25, F = 10066330 (N.F = 25.600000024), mode 0, band 264, icp 5, bleed 1, hold 0,
* en 1, wsel 0.
*
* DIVCLK and REFCLK: pulse sources with 50 ps edges behind 50 ohm into kit buffers (DIVCLK's
* buffer stands in for cml2cmos's output until that block exists), 125 MHz each, with the 30 fF
* wire of top/fracn_top.sp. rst_n rises at 20 ns through a kit buffer. Each output drives a
* stand-in of its next stage (the counters' and phmux's code inputs, the band DAC's, the pump's,
* the LDO's and the PFD's: one sg13g2_inv_1 each until those blocks exist) behind the 10 fF of a
* cross-block code line.
*
* What it shows (from the schematic of the bench, no analog block in it):
* - c<5:0> and p<2:0> after output edges m = 1 .. 12, m = 1 being the fourth DIVCLK edge after
*   rst_n rises (edges at 51 + 8 (m-1) ns, sampled 4 ns later). The model of section 2
*   (tests/rtl/tb_fracn_seq.sv) gives, for m = 0 .. 12:
*     c = 20 25 26 25 26 25 26 25 26 25 26 26 25   (C[m+2]; 20 is the count held in reset)
*     p =  0  0  4  0  4  0  4  0  4  3  6  3  0   (P[m+1])
*   The deck counts the samples that differ from these (code_errors).
* - ratio: the mean of C + dP/8 over the M = 100 divider cycles n = 11 .. 110 (between the
*   samples after edges 9 and 109, at 119 and 919 ns), from the time average of c and the end
*   values (c holds each C for one DIVCLK period, from 0.3 ns after an edge to 0.3 ns after the
*   next; a window from mid-cycle to mid-cycle holds half of its first and last values):
*     sum of C[n] = M avg(c) + (c_a - c_b)/2,  sum of dP = p_b - p_a.
*   The model gives 25.600000000 for this window (N.F = 25.600000024; the MASH's residual
*   happens to vanish here). ratio_err_model is the difference, expected within about 1e-3: the
*   time average counts each output bit high from its buffer's rising to its falling 50% point,
*   and the kit buffer's rise and fall delays differ by some ps on bits that toggle every cycle.
* - the REFCLK-domain codes at 100 ns against the presets.

.include benches/logic.inc

vdd vddd 0 {vddd}

* clocks and reset through a real source impedance into kit buffers (X A VDD VSS)
vdiv divsrc 0 pulse(0 {vddd} 3n 50p 50p 3.95n 8n)
rdiv divsrc divin 50
xdivbuf divclk divin vddd 0 sg13g2_buf_4
xcdivw divclk 0 cparasitic c=30f
vref refsrc 0 pulse(0 {vddd} 1n 50p 50p 3.95n 8n)
rref refsrc refin 50
xrefbuf refclk refin vddd 0 sg13g2_buf_2
xcrefw refclk 0 cparasitic c=30f
vrst rstsrc 0 pwl(0 0 20n 0 20.05n {vddd})
rrst rstsrc rstin 50
xrstbuf rst_n rstin vddd 0 sg13g2_buf_1

xlogic vddd 0 divclk refclk rst_n c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel logic_cosim

* next stages: stand-ins (sg13g2_inv_1: Y A VDD VSS) behind 10 fF of wire each
.subckt logic_demo_load in vdd vss
xinv out in vdd vss sg13g2_inv_1
xcw in vss cparasitic c=10f
.ends logic_demo_load
xl_c5 c5 vddd 0 logic_demo_load
xl_c4 c4 vddd 0 logic_demo_load
xl_c3 c3 vddd 0 logic_demo_load
xl_c2 c2 vddd 0 logic_demo_load
xl_c1 c1 vddd 0 logic_demo_load
xl_c0 c0 vddd 0 logic_demo_load
xl_p2 p2 vddd 0 logic_demo_load
xl_p1 p1 vddd 0 logic_demo_load
xl_p0 p0 vddd 0 logic_demo_load
xl_b8 b8 vddd 0 logic_demo_load
xl_b7 b7 vddd 0 logic_demo_load
xl_b6 b6 vddd 0 logic_demo_load
xl_b5 b5 vddd 0 logic_demo_load
xl_b4 b4 vddd 0 logic_demo_load
xl_b3 b3 vddd 0 logic_demo_load
xl_b2 b2 vddd 0 logic_demo_load
xl_b1 b1 vddd 0 logic_demo_load
xl_b0 b0 vddd 0 logic_demo_load
xl_icp3 icp3 vddd 0 logic_demo_load
xl_icp2 icp2 vddd 0 logic_demo_load
xl_icp1 icp1 vddd 0 logic_demo_load
xl_icp0 icp0 vddd 0 logic_demo_load
xl_bleed1 bleed1 vddd 0 logic_demo_load
xl_bleed0 bleed0 vddd 0 logic_demo_load
xl_hold hold vddd 0 logic_demo_load
xl_en en vddd 0 logic_demo_load
xl_wsel wsel vddd 0 logic_demo_load

.option method=trap
* tmax 40 ps = T/200 of the 8 ns clocks
.tran 10p 925n 0 40p

* codes, read as numbers (the buffers' outputs sit at the rails between edges)
.param cw = '1/vddd'
.meas tran c_rst find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=15n
.meas tran p_rst find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=15n
.meas tran c_m0 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=47n
.meas tran p_m0 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=47n
.meas tran c_m1 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=55n
.meas tran p_m1 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=55n
.meas tran c_m2 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=63n
.meas tran p_m2 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=63n
.meas tran c_m3 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=71n
.meas tran p_m3 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=71n
.meas tran c_m4 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=79n
.meas tran p_m4 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=79n
.meas tran c_m5 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=87n
.meas tran p_m5 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=87n
.meas tran c_m6 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=95n
.meas tran p_m6 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=95n
.meas tran c_m7 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=103n
.meas tran p_m7 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=103n
.meas tran c_m8 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=111n
.meas tran p_m8 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=111n
.meas tran c_m9 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=119n
.meas tran p_m9 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=119n
.meas tran c_m10 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=127n
.meas tran p_m10 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=127n
.meas tran c_m11 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=135n
.meas tran p_m11 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=135n
.meas tran c_m12 find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=143n
.meas tran p_m12 find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=143n
.meas tran code_errors param='(abs(c_rst-20)>0.5)+(abs(p_rst-0)>0.5)+(abs(c_m0-20)>0.5)+(abs(p_m0-0)>0.5)
+ +(abs(c_m1-25)>0.5)+(abs(p_m1-0)>0.5)+(abs(c_m2-26)>0.5)+(abs(p_m2-4)>0.5)
+ +(abs(c_m3-25)>0.5)+(abs(p_m3-0)>0.5)+(abs(c_m4-26)>0.5)+(abs(p_m4-4)>0.5)
+ +(abs(c_m5-25)>0.5)+(abs(p_m5-0)>0.5)+(abs(c_m6-26)>0.5)+(abs(p_m6-4)>0.5)
+ +(abs(c_m7-25)>0.5)+(abs(p_m7-0)>0.5)+(abs(c_m8-26)>0.5)+(abs(p_m8-4)>0.5)
+ +(abs(c_m9-25)>0.5)+(abs(p_m9-3)>0.5)+(abs(c_m10-26)>0.5)+(abs(p_m10-6)>0.5)
+ +(abs(c_m11-26)>0.5)+(abs(p_m11-3)>0.5)+(abs(c_m12-25)>0.5)+(abs(p_m12-0)>0.5)'

* mean ratio over divider cycles 11 .. 110 (samples after edges 9 and 109)
.meas tran c_avg avg par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') from=119n to=919n
.meas tran c_b find par('(32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))*cw') at=919n
.meas tran p_b find par('(4*v(p2)+2*v(p1)+v(p0))*cw') at=919n
.meas tran ratio param='c_avg + (c_m9 - c_b)/(2*100) + (p_b - p_m9)/(8*100)'
.meas tran ratio_err_model param='ratio - 25.600000000'
.meas tran ratio_err_nf param='ratio - 25.600000024'

* REFCLK-domain codes against the presets (264, 5, 1, 0, 1, 0)
.meas tran band_code find par('(256*v(b8)+128*v(b7)+64*v(b6)+32*v(b5)+16*v(b4)+8*v(b3)+4*v(b2)+2*v(b1)+v(b0))*cw') at=100n
.meas tran icp_code find par('(8*v(icp3)+4*v(icp2)+2*v(icp1)+v(icp0))*cw') at=100n
.meas tran bleed_code find par('(2*v(bleed1)+v(bleed0))*cw') at=100n
.meas tran hold_en_wsel find par('(4*v(hold)+2*v(en)+v(wsel))*cw') at=100n
.meas tran preset_errors param='(abs(band_code-264)>0.5)+(abs(icp_code-5)>0.5)+(abs(bleed_code-1)>0.5)+(abs(hold_en_wsel-2)>0.5)'
.end
