* vwin_tb
* ------------------------------------------------------------------------------------------
* vwin_tb: window comparators with their own bias block
* ------------------------------------------------------------------------------------------

* ---- supplies and bias
* VDDA and VDDD through 1 ohm each
vsup vs 0 dc {vdd}
rsup vs vdda 1
vdsup vds 0 dc {vddd}
rdsup vds vddd 1

xb vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias

* ldo input gate, receivers' diodes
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

* ---- comparators
* own currents, VDDA and VDDD
vmw vdda vddaw 0
vmd vddd vdddw 0

* filter stand-in, 1 kohm, 20 fF wire
vc vcs 0 dc 1.4 ac 1
rc vcs vctrl 1k
xcvw vctrl 0 cparasitic c=20f

xw vddaw vdddw 0 vctrl ib_vwin vc_hi vc_lo vwin
* outputs into kit cells, as the logic's inputs
xlh hb vc_hi vddd 0 sg13g2_buf_1
xll lb vc_lo vddd 0 sg13g2_buf_1

.control
* Reset before every analysis. optran falls back to a transient operating point with 10 ns
* steps when gmin stepping fails, as in ldo_tb.

* ---- currents at 1.4 V, mid window
* VDDA budget 20 uA
reset
optran 1 1 1 10n 100u 0
op
let vwin_idda_ua = 1e6*vmw#branch
let vwin_iddd_ua = 1e6*vmd#branch
let vwin_ivctrl_na = -1e9*vc#branch
print vwin_idda_ua vwin_iddd_ua vwin_ivctrl_na
let vdd1 = v(vddd)
set vdddh = "$&vdd1"

* ---- input capacitance at 1 MHz
* less the bench's 20 fF
reset
optran 1 1 1 10n 100u 0
ac lin 1 1meg 1meg
let cin = mag(vc#branch)/(2*pi*1e6*mag(v(vctrl)))
let vwin_cin_ff = 1e15*cin - 20
print vwin_cin_ff

* ---- thresholds and hysteresis
* Ramp Vctrl 0.7 -> 2.1 -> 0.7 V at 0.7 mV/us over 4 ms, far slower than the loop moves Vctrl
* between drift-tracking decisions.
*   vc_hi   on at 1.80 V +- 30 mV, Vctrl rising    hysteresis >= 20 mV
*   vc_lo   on at 1.00 V +- 30 mV, Vctrl falling   hysteresis >= 20 mV
reset
optran 1 1 1 10n 100u 0
alter @vc[pwl] = [ 0 0.7 0.1m 0.7 2.1m 2.1 4.1m 0.7 ]
option method=trap
tran 0.2u 4.1m 0 0.2u
let vth = $vdddh/2
meas tran vwin_hi_on_v find v(vctrl) when v(vc_hi)=$&vth rise=1
meas tran vwin_hi_off_v find v(vctrl) when v(vc_hi)=$&vth fall=1
meas tran vwin_lo_off_v find v(vctrl) when v(vc_lo)=$&vth fall=1
meas tran vwin_lo_on_v find v(vctrl) when v(vc_lo)=$&vth rise=1
let vwin_hi_hyst_mv = 1e3*(vwin_hi_on_v - vwin_hi_off_v)
let vwin_lo_hyst_mv = 1e3*(vwin_lo_off_v - vwin_lo_on_v)
print vwin_hi_hyst_mv vwin_lo_hyst_mv
.endc
.end
