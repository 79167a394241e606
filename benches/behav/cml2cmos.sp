* cml2cmos_bhv: behavioural CML-to-CMOS converter: a tanh of the input difference at VDDD,
* through 100 ohm (the output stage) into the load.
.subckt cml2cmos_bhv vdda vddd vss in_p in_n ib out
Rib ib vss 40k
Bo oi vss V = 0.5*v(vddd)*(1 + tanh((v(in_p) - v(in_n))/0.03))
Ro oi out 100
.ends cml2cmos_bhv
