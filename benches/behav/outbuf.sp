* ------------------------------------------------------------------------------------------
* outbuf_bhv: behavioural output buffer
* ------------------------------------------------------------------------------------------

.subckt outbuf_bhv vdda vddd vss in_p in_n ib clkout

* bias input load
Rib ib vss 40k

* tanh of the input difference at VDDD
Bo oi vss V = 0.5*v(vddd)*(1 + tanh((v(in_p) - v(in_n))/0.03))

* output stage, 100 ohm
Ro oi clkout 100
.ends outbuf_bhv
