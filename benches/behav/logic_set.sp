* ------------------------------------------------------------------------------------------
* logic_set: preset codes standing in for the logic
* ------------------------------------------------------------------------------------------

.subckt logic_cosim vddl vss divclk refclk rst_n pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0 b8
+ b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel lock lol cal_err

* input loads
xlddiv ldiv divclk vddl vss sg13g2_buf_2
xldref lref refclk vddl vss sg13g2_buf_2
xldrst lrst rst_n vddl vss sg13g2_buf_1
xldpe lpe pe_ok vddl vss sg13g2_buf_1
xldvchi lvchi vc_hi vddl vss sg13g2_buf_1
xldvclo lvclo vc_lo vddl vss sg13g2_buf_1

* preset levels, written by the measuring script
* Drive DC levels and leave d_cosim out of this run: any XSPICE device drops ngspice's
* trtol from 7 to 1, and the run takes nearly three times as many steps.
.include codes_set.inc

* status of a locked sequencer
Valock alock vss {vddd}
Valol alol vss 0
Vacal_err acal_err vss 0

* output buffers
* the same kit buffer that the logic's bridges drive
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
