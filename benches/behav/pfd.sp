* ------------------------------------------------------------------------------------------
* pfd_bhv: behavioural tri-state PFD
* ------------------------------------------------------------------------------------------

.subckt pfd_bhv vddd vss ref div wsel up upb dn dnb pe_ok

* input bridges
* They add up to one time step of jitter, so no timing is measured through them.
Ain [ref div] [dref ddiv] pfd_bhv_adc

* flops, reset through an AND of 200 ps
Aone one pfd_bhv_one
Aup one dref NULL rst dup dupb pfd_bhv_ff
Adn one ddiv NULL rst ddn ddnb pfd_bhv_ff
Arst [dup ddn] rst pfd_bhv_and

* outputs
* pe_ok held high: the swap runs exercise no lock detection
Aout [dup dupb ddn ddnb one] [up upb dn dnb pe_ok] pfd_bhv_dac

* models
.model pfd_bhv_adc adc_bridge(in_low={0.5*vddd-0.05} in_high={0.5*vddd+0.05} rise_delay=5p fall_delay=5p)
.model pfd_bhv_one d_pullup(load=0)
.model pfd_bhv_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=5p fall_delay=5p)
.model pfd_bhv_and d_and(rise_delay=200p fall_delay=20p input_load=0)
.model pfd_bhv_dac dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=30p t_fall=30p input_load=0)
.ends pfd_bhv
