* pfd: tri-state phase-frequency detector of kit flops on VDDD, with the lock-window flag pe_ok.
*
* Detector: two sg13g2_dfrbp_1 clocked by ref and div (D tied high by a tiehi cell); both high ->
*   NAND2 -> dlygate4sd2 -> RESET_B of both. The delay cell (NAND output to RESET_B) is 174 /
*   239 / 332 ps (fast / tt / slow, benches/pfd_window.sp), so both outputs always pulse (450 /
*   614 / 870 ps at zero phase error, into the pump's input cells): no dead zone.
* Outputs to the pump: up = buf_2(Q), upb = inv_2(Q), likewise dn, dnb (buf_2/inv_2: the pump's
*   inputs and some 20 fF of wire switch in 40 ps). ref and div enter through identical buf_2
*   cells, and refi and divi carry identical loads (flop, inverter, dlygate), so neither input
*   leads by construction.
* pe_ok (R7): x = Qup xor Qdn is high for |t_ref - t_div| exactly (the reset ends both pulses
*   together). det = x(delayed 1 dlygate4sd1) and x(delayed W + 1 dlygate4sd1): high only when x
*   outlasts W; both inputs pass a delay cell, which swallows the few-ps xor glitch at reset.
*   det sets a kit latch (dlhrq, D high, gate det); on the falling edge of ref (mid-cycle, far
*   from the logic's REFCLK sampling edge) a dfrbp samples the flag, and a pulse after that
*   edge clears it. pe_ok = not(flag sampled): it holds the verdict on the edges around the last
*   ref rising edge (either order, up to 4 ns apart) for one reference cycle. A flag that is
*   still set when cleared (x high across the clear, a cycle slip) sets again at once.
*   W by wsel: 0 -> 2 x dlygate4sd3, 1 -> 5 x dlygate4sd3 + dlygate4sd1, through a mux2. Measured
*   (benches/pfd_window.sp, ref leading / div leading, fast / tt / slow): wsel 0: 585/585,
*   825/795, 1185/1125 ps; wsel 1: 1480/1420, 1960/1960, 2860/2800 ps. (The tables hold no kit
*   cell delays: the cells were chosen from this block's own runs.)
* Wire loads: estimates of the block's own routing (kit cparasitic), 2-3 fF on the short nets.
* The kit cells carry their own junction areas.

.subckt pfd vddd vss ref div wsel up upb dn dnb pe_ok
xtie  hi vddd vss sg13g2_tiehi
* identical input buffers, identical loads after them
xbr   refi ref vddd vss sg13g2_buf_2
xbd   divi div vddd vss sg13g2_buf_2
xfu   qu qun refi hi rstb vddd vss sg13g2_dfrbp_1
xfd   qd qdn divi hi rstb vddd vss sg13g2_dfrbp_1
* reset: NAND of both outputs through a dlygate4sd2 (>= 150 ps at the fast corner)
xrn   rn qu qd vddd vss sg13g2_nand2_1
xrd   rstb rn vddd vss sg13g2_dlygate4sd2_1
* outputs to the pump
xou   up  qu vddd vss sg13g2_buf_2
xoub  upb qu vddd vss sg13g2_inv_2
xod   dn  qd vddd vss sg13g2_buf_2
xodb  dnb qd vddd vss sg13g2_inv_2
* lock window: x = qu xor qd is high for |t_ref - t_div|
xx    x  qu qd vddd vss sg13g2_xor2_1
xs    xs x  vddd vss sg13g2_dlygate4sd1_1
xl1   l1 x  vddd vss sg13g2_dlygate4sd3_1
xl2   l2 l1 vddd vss sg13g2_dlygate4sd3_1
xl3   l3 l2 vddd vss sg13g2_dlygate4sd3_1
xl4   l4 l3 vddd vss sg13g2_dlygate4sd3_1
xl5   l5 l4 vddd vss sg13g2_dlygate4sd3_1
xl6   l6 l5 vddd vss sg13g2_dlygate4sd1_1
xwm   xl l2 l6 wsel vddd vss sg13g2_mux2_1
xdet  det xs xl vddd vss sg13g2_and2_1
* flag: a latch set while det is high, cleared after each sample
xflag flag hi det clrb vddd vss sg13g2_dlhrq_1
* sample on the falling edge of ref (mid-cycle); clear 170-420 ps after it
xrinv refb refi vddd vss sg13g2_inv_1
xdinv dmyb divi vddd vss sg13g2_inv_1
xra   ra refb vddd vss sg13g2_dlygate4sd1_1
xrdl  rd refi vddd vss sg13g2_dlygate4sd3_1
xddl  dmyd divi vddd vss sg13g2_dlygate4sd3_1
xclr  clrb ra rd vddd vss sg13g2_nand2_1
xsmp  sq sqn refb flag hi vddd vss sg13g2_dfrbp_1
xpo   pe_ok sqn vddd vss sg13g2_buf_2
* wire loads (estimates)
xw1   qu   vss cparasitic c=3f
xw2   qd   vss cparasitic c=3f
xw3   rn   vss cparasitic c=2f
xw4   rstb vss cparasitic c=4f
xw5   x    vss cparasitic c=2f
xw6   det  vss cparasitic c=2f
xw7   refi vss cparasitic c=3f
xw8   divi vss cparasitic c=3f
.ends pfd
