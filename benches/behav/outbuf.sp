* outbuf_bhv: behavioural output buffer: a tanh of the input difference at VDDD, through
* 100 ohm (the output stage) into the load.
.subckt outbuf_bhv vdda vddd vss in_p in_n ib clkout
Rib ib vss 40k
Bo oi vss V = 0.5*v(vddd)*(1 + tanh((v(in_p) - v(in_n))/0.03))
Ro oi clkout 100
.ends outbuf_bhv
