* ------------------------------------------------------------------------------------------
* lpf: second-order passive loop filter
* ------------------------------------------------------------------------------------------

.subckt lpf vctrl vss

* R1, 6.0 k
* rppd w=2u, 258.4 ohm/sq + 35 ohm heads (res_sheet): l=46.4u gives 5.99 k (bench lpf_ac).
* Keep it 2 um wide to match the bias resistor that sets Icp, so Icp*R1 cancels the rppd spread.
xr1  vctrl nz  vss rppd w=2u l=46.4u

* C1 and C2, matched units
* cap_cmim 49.1u square = 3.624 pF (cmim); C1 16 units (58 pF), C2 one unit; top plate off vss
* zero 458 kHz, pole 7.78 MHz (bench lpf_ac, tt)
xc1  nz    vss cap_cmim w=49.1u l=49.1u m=16
xc2  vctrl vss cap_cmim w=49.1u l=49.1u
.ends lpf
