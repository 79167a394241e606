* loop_op
* ------------------------------------------------------------------------------------------
* loop_op: operating point of the loop's slow DC part
* ------------------------------------------------------------------------------------------

* ---- top level with stand-ins
* Solve the slow blocks here, at the preset codes and control voltage. The bias, regulator, band
* DAC, V-to-I, ring, window comparators, pump and filter settle in microseconds to milliseconds
* (the band DAC's reference filter is under 10 kHz), and the loop's runs start from this point.
* Hold the fast blocks (detector, multiplexer, prescaler, counters, converters, output buffer) by
* stand-ins, because their latches and the kit's self-heating npn13G2 stall the Newton iterations
* (Design failures). They start from rest in the runs.
* With --settled-start the measuring script solves it twice. ngspice reaches the point only
* through its transient fallback, whose 100 us leave the band DAC's and the V-to-I's 30 us
* reference filters unsettled (23 mV on the band DAC's at tt, a 28 uA tune current error that
* drifted through run A, T17), so the second solve starts Newton from the first (.nodeset) with
* each filter's output at its input. Without it nodeset.inc is empty.
* written by the measuring script
.include top_op.inc
.include codes.inc
.include nodeset.inc

* ---- supplies and IP
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref ref_in 0 0

xtop vdda vddd 0 ref_in clkout divclk refclk pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel fracn_top

.control
* operating point through the transient fallback, DC supplies
optran 1 1 1 10n 100u 0
op
print all
.endc
