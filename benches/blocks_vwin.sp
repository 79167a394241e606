* ------------------------------------------------------------------------------------------
* blocks_vwin: window comparator thresholds
* ------------------------------------------------------------------------------------------
* The window comparators with their real bias, as benches/vwin_tb.sp: Vctrl from a bench
* source behind 1 kohm (the loop filter node's stand-in) with the top level's 20 fF of wire,
* ramped 0.7 -> 2.1 -> 0.7 V at 0.7 mV/us. Each output drives a kit cell input. vwin_hi is
* where vc_hi rises as Vctrl rises, vwin_lo where vc_lo rises as Vctrl falls.

vsup vs 0 dc {vdd}
rsup vs vdda 1
vdsup vds 0 dc {vddd}
rdsup vds vddd 1

xb vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xgvbg 0 vbg 0 0 sg13_hv_nmos w=16u l=2u ng=4
xd1 ib_ldo ib_ldo 0 0 sg13_hv_nmos w=4u l=1u
xd2 ib_dac ib_dac 0 0 sg13_hv_nmos w=4u l=1u
xd3 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=4u l=1u
xd4 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u
xd6 ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xd7 ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xd8 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xd9 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=4u l=1u
xd10 ib_ob ib_ob 0 0 sg13_hv_nmos w=4u l=1u

vmw vdda vddaw 0
vmd vddd vdddw 0
vc vcs 0 dc 1.4 ac 1
rc vcs vctrl 1k
xcvw vctrl 0 cparasitic c=20f
xw vddaw vdddw 0 vctrl ib_vwin vc_hi vc_lo vwin
xlh hb vc_hi vddd 0 sg13g2_buf_1
xll lb vc_lo vddd 0 sg13g2_buf_1

.control
reset
optran 1 1 1 10n 100u 0
op
let vdd1 = v(vddd)
set vdddh = "$&vdd1"

reset
optran 1 1 1 10n 100u 0
alter @vc[pwl] = [ 0 0.7 0.1m 0.7 2.1m 2.1 4.1m 0.7 ]
option method=trap
tran 0.2u 4.1m 0 0.2u
let vth = $vdddh/2
meas tran vwin_hi find v(vctrl) when v(vc_hi)=$&vth rise=1
meas tran vwin_lo find v(vctrl) when v(vc_lo)=$&vth rise=1
.endc
