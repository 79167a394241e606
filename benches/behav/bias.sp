* ------------------------------------------------------------------------------------------
* bias_bhv: behavioural bias for the swap runs
* ------------------------------------------------------------------------------------------

.subckt bias_bhv vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob

* bandgap, 1.2 V
Vbg vbgi vss 1.2
Rbg vbgi vbg 1k

* reference currents, 20 uA
I1 vdda ib_ldo 20u
I2 vdda ib_dac 20u
I3 vdda ib_v2i 20u
I4 vdda ib_cp 20u
I5 vdda ib_vwin 20u
I6 vdda ib_phmux 20u
I7 vdda ib_presc 20u
I8 vdda ib_div 20u
I9 vdda ib_cnt 20u
I10 vdda ib_ob 20u
.ends bias_bhv
