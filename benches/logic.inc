* ----------------------------------------------------------------------------------------------
* logic.inc: the logic through d_cosim, with kit cells at its ports
* ----------------------------------------------------------------------------------------------
* Run from a folder holding fracn_cosim.so (`make cosim`) and presets.txt (format in
* benches/logic_cosim.sv). This stands for the routed logic at the IP's code and clock ports.
*
* The routed logic's clock to output is modelled as 0.3 ns from the clock edge to the 50% point
* of the output buffer's input: adc_bridge 1 ps, d_cosim 274 ps and dac_bridge ramps of 50 ps. Set
* every bridge delay explicitly, because XSPICE bridges default to 1 ns. No timing is measured
* through the adc_bridge, which adds up to one time step of jitter.
*
* The flops' reset acts on rst_n's falling edge. With rst_n low from time 0 there is none, so the
* outputs hold Verilator's initial zeros until each domain's first clock edge. Wire loads between
* the logic and the blocks are in top/fracn_top.sp.

.subckt logic_cosim vddl vss divclk refclk rst_n pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0 b8
+ b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel lock lol cal_err

* input cells: clock tree roots and input buffers (X A VDD VSS)
xlddiv   ldiv   divclk vddl vss sg13g2_buf_2
xldref   lref   refclk vddl vss sg13g2_buf_2
xldrst   lrst   rst_n  vddl vss sg13g2_buf_1
xldpe    lpe    pe_ok  vddl vss sg13g2_buf_1
xldvchi  lvchi  vc_hi  vddl vss sg13g2_buf_1
xldvclo  lvclo  vc_lo  vddl vss sg13g2_buf_1

* analog to digital at VDDD/2 +- 0.1 V
abrin [%vd(divclk vss) %vd(refclk vss) %vd(rst_n vss) %vd(pe_ok vss) %vd(vc_hi vss) %vd(vc_lo vss)]
+ [ddivclk drefclk drst_n dpe_ok dvc_hi dvc_lo] logic_cosim_adc
.model logic_cosim_adc adc_bridge(in_low={vddd/2-0.1} in_high={vddd/2+0.1} rise_delay=1p fall_delay=1p)

* the logic: vin {divclk refclk rst_n pe_ok vc_hi vc_lo}, vout in port order
acosim [ddivclk drefclk drst_n dpe_ok dvc_hi dvc_lo]
+ [dc5 dc4 dc3 dc2 dc1 dc0 dp2 dp1 dp0 db8
+ db7 db6 db5 db4 db3 db2 db1 db0 dicp3 dicp2 dicp1 dicp0 dbleed1 dbleed0 dhold den dwsel dlock
+ dlol dcal_err] logic_cosim_dut
.model logic_cosim_dut d_cosim(simulation="./fracn_cosim.so" delay=274p)

* digital to analog, 0 to VDDD with 50 ps ramps
abrout [dc5 dc4 dc3 dc2 dc1 dc0 dp2 dp1 dp0 db8 db7 db6 db5 db4 db3 db2 db1 db0 dicp3 dicp2
+ dicp1 dicp0 dbleed1 dbleed0 dhold den dwsel dlock dlol dcal_err]
+ [ac5 ac4 ac3 ac2 ac1 ac0 ap2 ap1 ap0 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0 aicp3 aicp2 aicp1
+ aicp0 ableed1 ableed0 ahold aen awsel alock alol acal_err] logic_cosim_dac
.model logic_cosim_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f
+ t_rise=50p t_fall=50p)

* output buffers (X A VDD VSS), one space apart for the measuring script's run B substitution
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
xblock lock alock vddl vss sg13g2_buf_1
xblol lol alol vddl vss sg13g2_buf_1
xbcal_err cal_err acal_err vddl vss sg13g2_buf_1
.ends logic_cosim
