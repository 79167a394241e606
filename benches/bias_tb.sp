* bias_tb
* ------------------------------------------------------------------------------------------
* bias_tb: bandgap and ten reference currents on VDDA
* ------------------------------------------------------------------------------------------

* ---- supply and block
* VDDA through 1 ohm of pin and rail
* Apply 1 V of ripple at the source and take PSRR against the ripple at the vdda pin.
vsup vs 0 dc {vdd} ac 1
rsup vs vdda 1

xb vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias

* ---- loads
* Stand-ins load the outputs until each receiver's bench loads this block.

* vbg: gate of the ldo's input device
xgvbg 0 vbg 0 0 sg13_hv_nmos w=16u l=2u ng=4

* receivers' diodes, read in vm1 .. vm9
* sized as each receiver's diode, near 0.9 V
vm1 ib_ldo d1 0
xd1 d1 d1 0 0 sg13_hv_nmos w=4u l=1u
vm2 ib_dac d2 0
xd2 d2 d2 0 0 sg13_hv_nmos w=4u l=1u
vm3 ib_v2i d3 0
xd3 d3 d3 0 0 sg13_hv_nmos w=4u l=1u
vm4 ib_cp d4 0
xd4 d4 d4 0 0 sg13_hv_nmos w=4u l=1u
vm5 ib_vwin d5 0
xd5 d5 d5 0 0 sg13_hv_nmos w=4u l=1u
vm6 ib_phmux d6 0
xd6 d6 d6 0 0 sg13_hv_nmos w=4u l=1u
vm7 ib_presc d7 0
xd7 d7 d7 0 0 sg13_hv_nmos w=4u l=1u
vm8 ib_div d8 0
xd8 d8 d8 0 0 sg13_hv_nmos w=4u l=1u
vm9 ib_cnt d9 0
xd9 d9 d9 0 0 sg13_hv_nmos w=4u l=1u

* ib_ob node, swept below
vforce ib_ob 0 dc 1.25

.control
* operating point through the transient fallback
optran 1 1 1 10n 100u 0

* ---- operating point at the corner
* itot with outputs, 300 uA budget at tt
* ib = vbg/60k, tracks rppd
op
let bias_vbg_v = v(vbg)
let bias_itot_ua = 1e6*(v(vs)-v(vdda))/1
let bias_ib_ua = 1e6*vm1#branch
print bias_vbg_v bias_itot_ua bias_ib_ua
set vbgc = "$&bias_vbg_v"
let vddv = v(vs)
set vddv = "$&vddv"
set vbg0 = "$&bias_vbg_v"
let ib0 = vm1#branch
set ib0 = "$&ib0"
let inom = vforce#branch
set inom = "$&inom"

* ---- output range of ib_ob
* 0.5 .. 2.0 V against 1.25 V
set dmax = 0
foreach vf 0.5 0.9 1.6 2.0
alter vforce dc = $vf
op
let d = abs(vforce#branch-$inom)/abs($inom)
if d > $dmax
set dmax = "$&d"
end
end
alter vforce dc = 1.25
let bias_ib_dev_pct = 100*$dmax
print bias_ib_dev_pct

* ---- supply rejection
* at 1 MHz, worst from 1 kHz
* ib ripple referred to vbg (i/I0 * vbg)
ac dec 20 1k 2meg
let pv = -db(v(vbg)/v(vdda))
let pi = -db(vm1#branch/$ib0*$vbg0/v(vdda))
meas ac bias_psrr_vbg_db find pv at=1meg
meas ac bias_psrr_ib_db find pi at=1meg
meas ac bias_psrr_vbg_lf_db min pv from=1k to=1meg
meas ac bias_psrr_ib_lf_db min pi from=1k to=1meg

* ---- start-up
* VDDA ramp in 10 us
* last 98 % crossing of vbg
* Start from the operating point at VDDA = 0 rather than uic, which would start from the
* blocks' .nodeset guesses.
alter @vsup[pwl] = [ 0 0 10u $vddv ]
option method=trap
tran 10n 60u 0 20n
meas tran vbgst find v(vbg) at=60u
meas tran ibst find vm1#branch at=60u
let vbg98 = 0.98*vbgst
meas tran tst98 when v(vbg)=$&vbg98 cross=last
let bias_start_us = 1e6*tst98
let bias_start_vbg_v = vbgst
let bias_start_ib_ua = 1e6*ibst
print bias_start_us bias_start_vbg_v bias_start_ib_ua
alter @vsup[pwl] = [ 0 $vddv 1 $vddv ]

* ---- vbg over temperature
* -40, 27 and 125 C
* Run these last because they move the temperature.
reset
set temp = -40
op
let bias_vbg_m40 = v(vbg)
print bias_vbg_m40
set vm40 = "$&bias_vbg_m40"
reset
set temp = 27
op
let bias_vbg_27 = v(vbg)
print bias_vbg_27
set v27 = "$&bias_vbg_27"
reset
set temp = 125
op
let bias_vbg_125 = v(vbg)
print bias_vbg_125
let bias_vbg_min = bias_vbg_125
let bias_vbg_max = bias_vbg_125
foreach vv $vbgc $vm40 $v27
if $vv < bias_vbg_min
let bias_vbg_min = $vv
end
if $vv > bias_vbg_max
let bias_vbg_max = $vv
end
end
print bias_vbg_min bias_vbg_max
.endc
.end
