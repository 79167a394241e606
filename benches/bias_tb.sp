* bias_tb: bench of the bandgap and its ten reference currents (block bias)
*
* Supply: the corner's VDDA through 1 ohm (pin and rail). Its DC value serves the operating
* points and .ac (1 V of ripple at the source; PSRR is taken against the ripple at the vdda pin);
* for the start-up transient it is altered into a ramp 0 -> VDDA in 10 us; the transient starts
* from the operating point at VDDA = 0 (all nodes at rest; not uic, which would start from the
* blocks' .nodeset guesses).
* Loads (stand-ins until each receiver's bench loads this block): each ib_* sinks into a
* diode-connected hv nmos W=4u L=1u (the receiving block's own diode, node near 0.9 V), with a
* 0 V source to read its current; ib_ob is held by vforce (the receiver's node, swept over its
* 0.5-2.0 V range); vbg carries the gate of the ldo's error-amplifier input device.
*
* Figures (schematic; the run's corner; three more operating points at -40, 27 and 125 C):
*   bias_vbg_v          vbg at the corner
*   bias_vbg_m40/27/125 vbg at -40, 27, 125 C (corner's process and supply)
*   bias_vbg_min/max    extremes over the corner and the three temperatures
*   bias_itot_ua        total VDDA current, outputs included (budget 300 uA at tt)
*   bias_ib_ua          ib_ldo at the corner (20 uA at tt, = vbg/60k: follows the rppd spread)
*   bias_ib_dev_pct     largest change of ib_ob over its node's 0.5-2.0 V range, % of the value at 1.25 V
*   bias_psrr_vbg_db    -20 log |v(vbg)/v(vdda)| at 1 MHz
*   bias_psrr_ib_db     ib_ldo's ripple referred to vbg: -20 log |(i/I) vbg / v(vdda)| at 1 MHz
*   bias_psrr_*_lf_db   the worst of the same from 1 kHz to 1 MHz
*   bias_start_us       start-up: VDDA ramp 0 -> VDDA in 10 us from rest; time when vbg last
*                       crosses 98 % of its final value
*   bias_start_vbg_v    vbg at 60 us; bias_start_ib_ua: ib_ldo at 60 us

vsup vs 0 dc {vdd} ac 1
rsup vs vdda 1

xb vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias

* vbg load: the ldo's input device gate (stand-in)
xgvbg 0 vbg 0 0 sg13_hv_nmos w=16u l=2u ng=4
* receivers' diodes (stand-ins)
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
vforce ib_ob 0 dc 1.25

.control
optran 1 1 1 10n 100u 0

* ---- operating point at the corner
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

* ---- output range: ib_ob with its node at 0.5 ... 2.0 V (separate operating points)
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

* ---- supply rejection (ib ripple referred to vbg: i/I0 * vbg)
ac dec 20 1k 2meg
let pv = -db(v(vbg)/v(vdda))
let pi = -db(vm1#branch/$ib0*$vbg0/v(vdda))
meas ac bias_psrr_vbg_db find pv at=1meg
meas ac bias_psrr_ib_db find pi at=1meg
meas ac bias_psrr_vbg_lf_db min pv from=1k to=1meg
meas ac bias_psrr_ib_lf_db min pi from=1k to=1meg

* ---- start-up: VDDA ramp 0 -> VDDA in 10 us from rest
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

* ---- vbg over temperature: operating points at -40, 27, 125 C (last: they move the temperature)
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
