* ------------------------------------------------------------------------------------------
* blocks_ldo: regulator vmid, VREG noise and supply rejection
* ------------------------------------------------------------------------------------------
* The regulator with its real bias, on the corner's VDDA through 1 ohm (1 V of AC ripple at
* the source; the rejection is taken against the ripple at the vdda pin). The load is the
* regulator bench's stand-in of the ring's tail mirrors (benches/ldo_tb.sp): hv nmos sinks of
* 3 mA and 6 mA from 300 uA diodes decoupled by 49 pF, 9 mA in all, as the ring, band DAC and
* V-to-I draw near 3.2 GHz. vmid carries the gate loads of the V-to-I and the pump's hold.

vsup  vs 0 dc {vdd} ac 1
rsup  vs vdda 1
vdsup vddd 0 {vddd}

* ------------------------------------------------------------------------------------------
* bias, regulator
* ------------------------------------------------------------------------------------------
xb   vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xd2  ib_dac   ib_dac   0 0 sg13_hv_nmos w=4u l=1u
xd3  ib_v2i   ib_v2i   0 0 sg13_hv_nmos w=4u l=1u
xd4  ib_cp    ib_cp    0 0 sg13_hv_nmos w=4u l=1u
xd5  ib_vwin  ib_vwin  0 0 sg13_hv_nmos w=4u l=1u
xd6  ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xd7  ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xd8  ib_div   ib_div   0 0 sg13_hv_nmos w=4u l=1u
xd9  ib_cnt   ib_cnt   0 0 sg13_hv_nmos w=4u l=1u
xd10 ib_ob    ib_ob    0 0 sg13_hv_nmos w=4u l=1u

* en through a kit buffer
ven     ens 0 dc {vddd}
rven    ens enin 1k
xenbuf  en enin vddd 0 sg13g2_buf_1
xl      vdda 0 vbg ib_ldo en vreg vmid ldo

* ------------------------------------------------------------------------------------------
* load
* ------------------------------------------------------------------------------------------
iref  vdda dla dc 300u
xdla  dla dla 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdla dla 0 cap_cmim w=180u l=180u
xsa   vreg dla 0 0 sg13_hv_nmos w=200u l=1u ng=20
irefb vdda dlb dc 300u
xdlb  dlb dlb 0 0 sg13_hv_nmos w=20u l=1u ng=2
xcdlb dlb 0 cap_cmim w=180u l=180u
xsb   vreg dlb 0 0 sg13_hv_nmos w=430u l=1u ng=43
xgvm  0 vmid 0 0 sg13_hv_nmos w=10u l=1u ng=2

.control
* operating points by the transient method with 10 ns steps when gmin stepping fails
reset
optran 1 1 1 10n 100u 0
op
let vmidv = v(vmid)
let vregv = v(vreg)
echo "vmid = $&vmidv"
echo "VREG at the 9 mA load: $&vregv V"

reset
optran 1 1 1 10n 100u 0
ac lin 1 1meg 1meg
let psrr = mag(v(vreg)/v(vdda))
echo "ldo_psrr_1m = $&psrr"

reset
optran 1 1 1 10n 100u 0
noise v(vreg) vsup dec 4 1k 100meg
setplot const
let vnoise = noise1.onoise_spectrum*noise1.onoise_spectrum
let fnoise = noise1.frequency
if length(vnoise) <> 21
  echo "Error: blocks_ldo: the noise run did not give 21 points"
  quit 1
end
let k = 0
while k < 21
  let nk = vnoise[k]
  let fk = real(fnoise[k])
  if k < 10
    echo "noise_freq_0$&k = $&fk"
    echo "noise_vreg_0$&k = $&nk"
  else
    echo "noise_freq_$&k = $&fk"
    echo "noise_vreg_$&k = $&nk"
  end
  let k = k + 1
end
.endc
