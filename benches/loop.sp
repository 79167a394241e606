* loop
* ------------------------------------------------------------------------------------------
* loop: the synthesizer loop with its logic
* ------------------------------------------------------------------------------------------

* Run only through the measuring script (benches/measure loop). It writes the included files and
* the presets into the run folder, links the logic's d_cosim library there and sets tstop and tmax.
.include logic.inc
.include top.inc
.include refclk.inc

.param tstop=4u tmax=6.25p

* ---- supplies
* package resistance, 0.1 ohm
* Give the logic's bridge buffers a supply of their own so that the IP's power is read from
* VDDA and VDDD alone.
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.1
Vddl vddl 0 {vddd}

* ---- reset
* Raise the reset at once rather than start it high, because d_cosim passes an input only when
* it changes. The logic starts configured.
Vrst rst_n 0 PWL(0 0 20p 0 70p {vddd})

* ---- IP, logic and load
xtop vdda vddd 0 ref_in clkout divclk refclk pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel fracn_top
xlog vddl 0 divclk refclk rst_n pe_ok vc_hi vc_lo c5 c4 c3 c2 c1 c0 p2 p1 p0 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel lock lol cal_err logic_cosim
* core clock tree input, 100 fF
Cload clkout 0 100f

* ---- start
* the operating point's nodes and the filter's state
.include ics.inc

* ---- transient
* Hold the initial conditions through Newton, without uic. Under uic the npn13G2's internal nodes
* start at zero and the first time point stalls.
* gmin 1e-11 and rshunt 1e12 moved run A's first stall at a divider edge from 118 to 264 ns (tt),
* and the slower DIV edge of phmux_set removed it. Whether they are still needed is not tested.
* 1 pA at 1 V moves no node of the loop.
.option method=trap gmin=1e-11 rshunt=1e12
.tran {tmax} {tstop} 0 {tmax}
.save v(divclk) v(refclk) v(xtop.ph0_p) v(xtop.ph0_n) v(xtop.vctrl) v(xtop.xlpf.nz) i(Vdda) i(Vddd)
+ v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(p2) v(p1) v(p0) v(xtop.up) v(xtop.dn)
+ v(xtop.xdac.pg) v(xtop.xdac.pd) v(xtop.xv2i.vtf) v(xtop.ib_v2i) v(xtop.xcp.gon) v(xtop.xcp.goff)
.control
set filetype=binary

* held start
* Turn the transient fallback off: it would start from zero, drop every .ic and run a live ring
* for its whole time, so a failed held point stops the run.
optran 1 1 1 0 0 0
run
* the slow filters' offsets and the pump's latch at t = 0 follow, written by the measuring script
write loop.raw
.endc
