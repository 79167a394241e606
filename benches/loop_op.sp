* loop_op
* ------------------------------------------------------------------------------------------
* loop_op: operating point of the loop's slow DC part
* ------------------------------------------------------------------------------------------

* ---- top level with stand-ins
* Solve the slow blocks here, at the preset codes. The bias, regulator, band DAC, V-to-I, window
* comparators, pump and filter settle in microseconds to milliseconds (the band DAC's reference
* filter is under 10 kHz).
* Hold the ring and the divider path by their DC stand-ins, and the detector too, because their
* latches and the kit's self-heating npn13G2 stall the Newton iterations (Design failures). No
* XSPICE device. The pump's hold is asserted, so its UP latch rests in its dump state and vctrl
* sits at vmid. The running decks start from this point's nodes.
* written by the measuring script
.include top_op.inc
.include codes.inc

* ---- supplies and IP
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vref ref_in 0 0

xtop vdda vddd 0 ref_in clkout divclk refclk pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel fracn_top

.control
* supply ramp
* Ramp every supply over 20 us in the transient fallback: it solves the IP's own references at
* every corner, and its 380 us after the ramp settle the 30 us reference filters to e^-13.
optran 1 1 1 10n 400u 20u
op
print all
.endc
