* lpf: second-order passive loop filter. R1 (rppd) in series with C1 (cap_cmim) from vctrl to
* VSS, C2 (cap_cmim) from vctrl to VSS.
*
* R1 = 6.0 kOhm: rppd w=2u is 258.4 ohm/sq plus 35 ohm of heads (tables res_sheet, tt):
*   (6000 - 35) / 258.4 = 23.1 squares -> l = 46.2 um; l = 46.4 um gives 5.99k on the bench
*   (benches/lpf_ac.sp). Wide (2 um) for matching to the bias resistor that sets Icp (Icp*R1
*   then cancels the rppd spread, architecture section 4); it moves with the corner like that
*   resistor (5.33k fast, 6.67k slow).
* C1 = 58 pF and C2 = 3.6 pF as arrays of one unit square: cap_cmim 49.1 x 49.1 um = 3.624 pF
*   (1.5 fF/um^2 area + 0.04 fF/um perimeter, tables cmim), C1 = 16 units (57.98 pF),
*   C2 = 1 unit (3.62 pF): the ratio C1/C2 = 16 is set by matched units. Area 17 x 2411 um^2 =
*   0.041 mm^2 (plus spacing and the 0.0001 mm^2 resistor). cap_cmim follows the corner's
*   cap spread (+-10 %); the top plate (PLUS) is on vctrl / the R1 node, the bottom on VSS.
* Zero 1/(2 pi R1 C1) = 458 kHz, pole 1/(2 pi R1 C1 C2 / (C1 + C2)) = 7.78 MHz (tt, lpf_ac).
* Wire loads: the R1-C1 node is part of the array (no separate estimate); vctrl's route is in
* top/fracn_top.sp.

.subckt lpf vctrl vss
xr1  vctrl nz  vss rppd w=2u l=46.4u
xc1  nz    vss cap_cmim w=49.1u l=49.1u m=16
xc2  vctrl vss cap_cmim w=49.1u l=49.1u
.ends lpf
