* ldo_tb
* ------------------------------------------------------------------------------------------
* ldo_tb: regulator with its own bias block
* ------------------------------------------------------------------------------------------

* ---- supplies and bias
* VDDA through 1 ohm of pin and rail
* Apply 1 V of ripple at the source and take PSRR against the ripple at the vdda pin.
vsup vs 0 dc {vdd} ac 1
rsup vs vdda 1
vdsup vddd 0 {vddd}

xb vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias

* unused bias outputs, receivers' diodes
xd2 ib_dac ib_dac 0 0 sg13_hv_nmos w=4u l=1u
xd3 ib_v2i ib_v2i 0 0 sg13_hv_nmos w=4u l=1u
xd4 ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u
xd5 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=4u l=1u
xd6 ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xd7 ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xd8 ib_div ib_div 0 0 sg13_hv_nmos w=4u l=1u
xd9 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=4u l=1u
xd10 ib_ob ib_ob 0 0 sg13_hv_nmos w=4u l=1u

* ---- regulator
* en through a kit buffer
ven ens 0 dc {vddd}
rven ens enin 1k
xenbuf en enin vddd 0 sg13g2_buf_1

* own VDDA current
vmq vdda vddal 0
xl vddal 0 vbg ib_ldo en vreg vmid ldo

* ---- load
* The load stands in for the ring's tail mirrors until the ring's bench loads the ldo. Two hv
* nmos mirrors of 300 uA give 3 mA in xsa and 6 mA more in xsb while xsw is on.
* load current
vml vreg vl 0

* mirror A, 3 mA
* 49 pF a gate, as tail lines
iref vdda dla dc 300u
xdla dla dla 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdla dla 0 cap_cmim w=180u l=180u
xsa vl dla 0 0 sg13_hv_nmos w=200u l=1u ng=20

* mirror B, 6 mA switched
irefb vdda dlb dc 300u
xdlb dlb dlb 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdlb dlb 0 cap_cmim w=180u l=180u
xsb vl dlb sb 0 sg13_hv_nmos w=430u l=1u ng=43
xsw sb swg 0 0 sg13_hv_nmos w=400u l=0.45u ng=40
* xsw gate
vsw sws 0 dc {vdd}
rsw sws swg 1k

* vmid gate load, v2i and cp
xgvm 0 vmid 0 0 sg13_hv_nmos w=10u l=1u ng=2

.control
* Reset before every analysis and repeat its alters. An operating point searched from the
* previous solution fails here, from a fresh load it converges.
* other temperatures: rerun with --temp

* ---- 9 mA
* operating point
* ib node within 0.5 .. 2.0 V
reset
optran 1 1 1 10n 100u 0
op
let ldo_vreg_v = v(vreg)
let ldo_vmid_v = v(vmid)
let ldo_iload_ma = 1e3*vml#branch
let ldo_ib_node_v = v(ib_ldo)
print ldo_vreg_v ldo_vmid_v ldo_iload_ma ldo_ib_node_v
let vddv = v(vs)
set vddv = "$&vddv"
let vdv = v(vddd)
set vdddv = "$&vdv"

* supply rejection
reset
optran 1 1 1 10n 100u 0
ac dec 20 1k 2meg
let ps = -db(v(vreg)/v(vdda))
meas ac ldo_psrr9_db find ps at=1meg
meas ac ldo_psrr9_lf_db min ps from=1k to=1meg

* ---- 4 mA
* xsa alone at 4 mA
reset
optran 1 1 1 10n 100u 0
alter iref dc = 400u
alter vsw dc = 0
op
let ldo_vreg4_v = v(vreg)
let ldo_iload4_ma = 1e3*vml#branch
print ldo_vreg4_v ldo_iload4_ma

* supply rejection
reset
optran 1 1 1 10n 100u 0
alter iref dc = 400u
alter vsw dc = 0
ac dec 20 1k 2meg
let ps = -db(v(vreg)/v(vdda))
meas ac ldo_psrr4_db find ps at=1meg

* ---- no load
* quiescent current, ib from the bias
reset
optran 1 1 1 10n 100u 0
alter iref dc = 0
alter irefb dc = 0
alter vsw dc = 0
op
let ldo_vreg0_v = v(vreg)
let ldo_iq_ua = 1e6*(vmq#branch - vml#branch)
print ldo_vreg0_v ldo_iq_ua

* supply rejection
reset
optran 1 1 1 10n 100u 0
alter iref dc = 0
alter irefb dc = 0
alter vsw dc = 0
ac dec 20 1k 2meg
let ps = -db(v(vreg)/v(vdda))
meas ac ldo_psrr0_db find ps at=1meg

* ---- transient
* events at 2, 20, 30 and 40 us
*   2 us    en rises        ton: VREG within 2 %
*   20 us   load 3 -> 9 mA  droop, settling to 1 %
*   30 us   load 9 -> 3 mA  overshoot
*   40 us   en falls        VREG 5 us later
reset
optran 1 1 1 10n 100u 0
alter @ven[pwl] = [ 0 0 2u 0 2.01u $vdddv 40u $vdddv 40.01u 0 ]
alter @vsw[pwl] = [ 0 0 20u 0 20.01u $vddv 30u $vddv 30.01u 0 ]
option method=trap
tran 2n 45u 0 2n
meas tran v3 find v(vreg) at=19.9u
meas tran v9 find v(vreg) at=29.9u
meas tran vmn min v(vreg) from=20u to=25u
meas tran vmx max v(vreg) from=30u to=35u
meas tran ldo_off_v find v(vreg) at=45u
let ldo_step_droop_mv = 1e3*(v3-vmn)
let ldo_step_over_mv = 1e3*(vmx-v3)
let vlo = v3*0.98
meas tran tton when v(vreg)=$&vlo rise=1
let ldo_ton_us = 1e6*tton-2
let vb1 = v9-0.01*v9
meas tran tlast1 when v(vreg)=$&vb1 cross=last from=20u to=30u
let ldo_step_settle_us = 1e6*tlast1-20
print ldo_step_droop_mv ldo_step_over_mv ldo_ton_us ldo_step_settle_us

* ringing, 0 if monotonic
meas tran vrec max v(vreg) from=20.05u to=29.9u
let ldo_step_ring_mv = 1e3*(vrec-v9)
print ldo_step_ring_mv
.endc
.end
