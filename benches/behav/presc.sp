* ------------------------------------------------------------------------------------------
* presc_bhv: behavioural 2/3 prescaler
* ------------------------------------------------------------------------------------------

.subckt presc_bhv vdda vddd vss ck_p ck_n mc ib pck_p pck_n dly=60p

* bias input load
Rib ib vss 40k

* bridges
Bck ckd vss V = v(ck_p) - v(ck_n)
Ack [ckd] [dck] presc_bhv_adcd
Amc [mc] [dmc] presc_bhv_adc

* next state
* 0 -> 1 -> (2 if mc) -> 0; a' = ~a & ~b, b' = a & mc
Ana [a b] na presc_bhv_nor
Anb [a dmc] nb presc_bhv_and
Afa na dck NULL NULL a ab presc_bhv_ff
Afb nb dck NULL NULL b bb presc_bhv_ff

* pck high in state 1
Aout [a ab] [pck_p pck_n] presc_bhv_dac

* models, delays as the block bench
.model presc_bhv_adcd adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=5p fall_delay=5p)
.model presc_bhv_adc adc_bridge(in_low={0.5*vddd-0.05} in_high={0.5*vddd+0.05} rise_delay=5p fall_delay=5p)
.model presc_bhv_nor d_nor(rise_delay=5p fall_delay=5p)
.model presc_bhv_and d_and(rise_delay=5p fall_delay=5p)
.model presc_bhv_ff d_dff(clk_delay={dly} ic=0 rise_delay=5p fall_delay=5p)
.model presc_bhv_dac dac_bridge(out_low={vdd-0.4} out_high={vdd} out_undef={vdd-0.2} t_rise=30p t_fall=30p)
.ends presc_bhv
