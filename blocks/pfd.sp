* ------------------------------------------------------------------------------------------
* pfd: tri-state phase-frequency detector with lock window
* ------------------------------------------------------------------------------------------

.subckt pfd vddd vss ref div wsel up upb dn dnb pe_ok

* ---- detector
xtie  hi vddd vss sg13g2_tiehi

* input buffers
* Keep refi and divi loaded alike (flop, inverter, dlygate), so neither input leads.
xbr   refi ref vddd vss sg13g2_buf_2
xbd   divi div vddd vss sg13g2_buf_2

* flops
xfu   qu qun refi hi rstb vddd vss sg13g2_dfrbp_1
xfd   qd qdn divi hi rstb vddd vss sg13g2_dfrbp_1

* reset
* dlygate4sd2: 174/239/332 ps (fast/tt/slow), so both outputs always pulse, with no dead zone.
* Cell delays here come from bench pfd_window, because the device tables hold none.
xrn   rn qu qd vddd vss sg13g2_nand2_1
xrd   rstb rn vddd vss sg13g2_dlygate4sd2_1

* outputs to the pump
* 20 fF of wire in 40 ps
xou   up  qu vddd vss sg13g2_buf_2
xoub  upb qu vddd vss sg13g2_inv_2
xod   dn  qd vddd vss sg13g2_buf_2
xodb  dnb qd vddd vss sg13g2_inv_2

* ---- lock window
* x = qu xor qd is high for |t_ref - t_div|; det is high only when x outlasts the window.
* Delay both det inputs: the delay cells swallow the few-ps xor glitch at reset.
xx    x  qu qd vddd vss sg13g2_xor2_1
xs    xs x  vddd vss sg13g2_dlygate4sd1_1

* window delay
* wsel 0: 585-1185 ps, wsel 1: 1420-2860 ps over the corners (bench pfd_window)
xl1   l1 x  vddd vss sg13g2_dlygate4sd3_1
xl2   l2 l1 vddd vss sg13g2_dlygate4sd3_1
xl3   l3 l2 vddd vss sg13g2_dlygate4sd3_1
xl4   l4 l3 vddd vss sg13g2_dlygate4sd3_1
xl5   l5 l4 vddd vss sg13g2_dlygate4sd3_1
xl6   l6 l5 vddd vss sg13g2_dlygate4sd1_1
xwm   xl l2 l6 wsel vddd vss sg13g2_mux2_1

* detect
xdet  det xs xl vddd vss sg13g2_and2_1

* flag
* A flag still set when cleared (a cycle slip) sets again at once.
xflag flag hi det clrb vddd vss sg13g2_dlhrq_1

* sample and clear
* Sample on the falling edge of ref, far from the logic's REFCLK edge; clear 170-420 ps later.
* The divi dummies keep the input loads equal.
xrinv refb refi vddd vss sg13g2_inv_1
xdinv dmyb divi vddd vss sg13g2_inv_1
xra   ra refb vddd vss sg13g2_dlygate4sd1_1
xrdl  rd refi vddd vss sg13g2_dlygate4sd3_1
xddl  dmyd divi vddd vss sg13g2_dlygate4sd3_1
xclr  clrb ra rd vddd vss sg13g2_nand2_1
xsmp  sq sqn refb flag hi vddd vss sg13g2_dfrbp_1
xpo   pe_ok sqn vddd vss sg13g2_buf_2

* ---- wire loads
xw1   qu   vss cparasitic c=3f
xw2   qd   vss cparasitic c=3f
xw3   rn   vss cparasitic c=2f
xw4   rstb vss cparasitic c=4f
xw5   x    vss cparasitic c=2f
xw6   det  vss cparasitic c=2f
xw7   refi vss cparasitic c=3f
xw8   divi vss cparasitic c=3f
.ends pfd
