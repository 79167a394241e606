* logic.inc: the logic (rtl/fracn_logic.sv, wrapped by benches/logic_cosim.sv) in an ngspice deck.
*
* The logic runs in d_cosim from fracn_cosim.so in the simulator's working folder (the run
* folder), with its presets read from presets.txt there (format: benches/logic_cosim.sv). The
* library is built by `make cosim` into build/cosim/fracn_cosim.so; whoever runs a deck links
* it and writes presets.txt into the run folder first (the loop's measuring script, or
* `make logic-demo`). One build serves every deck.
*
* Bench level, not a block: it stands for the routed logic at the IP's code and clock ports.
* - Inputs: each port is loaded by a kit cell that stands in for the routed logic's input cell
*   (a clock-tree root buffer on each clock, a buffer on the reset) and sensed by an adc_bridge
*   at VDDD/2 +- 0.1 V (the bridge adds up to one time step of jitter: no timing is ever measured
*   through it).
* - Timing: the routed logic's clock-to-output is modelled as 0.3 ns from the clock's rising edge
*   to the 50% point of the output buffer's input, with 50 ps edges: adc_bridge 1 ps, d_cosim
*   274 ps, dac_bridge ramps of 50 ps (50% at 25 ps). The same delay serves the REFCLK outputs.
*   (XSPICE bridges default to 1 ns: every delay here is set explicitly.)
* - Outputs: each dac_bridge (0 to {vddd}, referred to ground: vss is ground in every deck)
*   drives a kit buffer, sg13g2_buf_1 on vddl, whose output is the port, so the analog blocks
*   see the edges of a kit cell.
* - Wire loads between the logic and the blocks are top/fracn_top.sp's, not this file's.
* - Reset: asynchronous assert, synchronous release in each domain. After rst_n rises the
*   REFCLK outputs take the presets on the third REFCLK rising edge, and c, p run from the fourth
*   DIVCLK rising edge (output edge 1: c = C[3], p = P[2]; rtl/fracn_ptr.sv); before that they
*   hold their reset values (c 20, p 0, band 264, icp 5, bleed 0, hold 1, en 0, wsel 0). The
*   flops' reset acts on rst_n's falling edge: with rst_n low from time 0 there is none, and the
*   outputs stay at Verilator's initial zeros until each domain's first clock edge.
*
* Ports: vddl (the logic's supply, VDDD) vss, the three inputs, then the 27 outputs in the order
* of the d_cosim output vector.

.subckt logic_cosim vddl vss divclk refclk rst_n c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel

* Input loads (sg13g2 buffers: X A VDD VSS). Stand-ins for the routed logic's input cells until
* the flow's netlist exists: buf_2 as each clock tree's root, buf_1 on the reset.
xlddiv ldiv divclk vddl vss sg13g2_buf_2
xldref lref refclk vddl vss sg13g2_buf_2
xldrst lrst rst_n vddl vss sg13g2_buf_1

* Analog to digital: thresholds VDDD/2 -+ 0.1 V, 1 ps delays (the minimum XSPICE takes).
abrin [%vd(divclk vss) %vd(refclk vss) %vd(rst_n vss)] [ddivclk drefclk drst_n] logic_cosim_adc
.model logic_cosim_adc adc_bridge(in_low={vddd/2-0.1} in_high={vddd/2+0.1} rise_delay=1p fall_delay=1p)

* The logic: one input vector {divclk refclk rst_n}, one output vector (benches/logic_cosim.sv).
* delay = 274 ps: with the bridges' 1 ps and 25 ps, 0.3 ns from the clock edge to the buffers.
acosim [ddivclk drefclk drst_n]
+ [dc5 dc4 dc3 dc2 dc1 dc0 dp2 dp1 dp0 db8 db7 db6 db5 db4 db3 db2 db1 db0
+  dicp3 dicp2 dicp1 dicp0 dbleed1 dbleed0 dhold den dwsel] logic_cosim_dut
.model logic_cosim_dut d_cosim(simulation="./fracn_cosim.so" delay=274p)

* Digital to analog: 0 to VDDD with 50 ps ramps; 1 fF of input load on the digital side.
abrout [dc5 dc4 dc3 dc2 dc1 dc0 dp2 dp1 dp0 db8 db7 db6 db5 db4 db3 db2 db1 db0
+  dicp3 dicp2 dicp1 dicp0 dbleed1 dbleed0 dhold den dwsel]
+ [ac5 ac4 ac3 ac2 ac1 ac0 ap2 ap1 ap0 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0
+  aicp3 aicp2 aicp1 aicp0 ableed1 ableed0 ahold aen awsel] logic_cosim_dac
.model logic_cosim_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* Output buffers: a kit cell drives each port (sg13g2_buf_1: X A VDD VSS).
xbc5 c5 ac5 vddl vss sg13g2_buf_1
xbc4 c4 ac4 vddl vss sg13g2_buf_1
xbc3 c3 ac3 vddl vss sg13g2_buf_1
xbc2 c2 ac2 vddl vss sg13g2_buf_1
xbc1 c1 ac1 vddl vss sg13g2_buf_1
xbc0 c0 ac0 vddl vss sg13g2_buf_1
xbp2 p2 ap2 vddl vss sg13g2_buf_1
xbp1 p1 ap1 vddl vss sg13g2_buf_1
xbp0 p0 ap0 vddl vss sg13g2_buf_1
xbb8 b8 ab8 vddl vss sg13g2_buf_1
xbb7 b7 ab7 vddl vss sg13g2_buf_1
xbb6 b6 ab6 vddl vss sg13g2_buf_1
xbb5 b5 ab5 vddl vss sg13g2_buf_1
xbb4 b4 ab4 vddl vss sg13g2_buf_1
xbb3 b3 ab3 vddl vss sg13g2_buf_1
xbb2 b2 ab2 vddl vss sg13g2_buf_1
xbb1 b1 ab1 vddl vss sg13g2_buf_1
xbb0 b0 ab0 vddl vss sg13g2_buf_1
xbicp3 icp3 aicp3 vddl vss sg13g2_buf_1
xbicp2 icp2 aicp2 vddl vss sg13g2_buf_1
xbicp1 icp1 aicp1 vddl vss sg13g2_buf_1
xbicp0 icp0 aicp0 vddl vss sg13g2_buf_1
xbbleed1 bleed1 ableed1 vddl vss sg13g2_buf_1
xbbleed0 bleed0 ableed0 vddl vss sg13g2_buf_1
xbhold hold ahold vddl vss sg13g2_buf_1
xben en aen vddl vss sg13g2_buf_1
xbwsel wsel awsel vddl vss sg13g2_buf_1
.ends logic_cosim
