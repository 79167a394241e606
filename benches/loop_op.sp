* loop_op: the operating point of the loop's DC part, which the loop's runs start from.
*
* The bias, the regulator, the band DAC, the V-to-I, the ring, the window comparators, the pump
* and the filter settle in microseconds to milliseconds (the band DAC's reference filter is under
* 10 kHz), so the loop's runs start them at this operating point, at the preset codes and the
* preset control voltage; the blocks that settle in nanoseconds (detector, multiplexer,
* prescaler, counters, converters, output buffer) start from rest in the run. ngspice finds no
* operating point for those (their latches and the kit's self-heating npn13G2 stall the Newton
* iterations, Design failures), so here they are held by stand-ins (benches/behav/*_hold.sp).
*
* The measuring script writes top_op.inc (top/fracn_top.sp with those stand-ins and vctrl held
* at its preset value) and codes.inc (the preset codes as DC levels) into the run folder.
.include top_op.inc
.include codes.inc

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref ref_in 0 0

xtop vdda vddd 0 ref_in clkout divclk refclk pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel fracn_top

.control
* the operating point of the bias and the regulator: the transient fallback, DC supplies
optran 1 1 1 10n 100u 0
op
print all
.endc
