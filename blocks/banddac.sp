* banddac: linear tail-current DAC for the ring, on VREG. Sources I0 + code*Ilsb into itune,
* code = {b8..b4 coarse, b3..b0 fine} (9 bits; 16 fine LSB = one coarse step).
*
* ib (20 uA from bias) sinks into the DAC's own NMOS diode; a 1:1 NMOS mirror feeds the PMOS
* diode of 22 units, whose gate is RC-filtered (rhigh 1.6 M, cmim 4 pF plus the array's own
* gate capacitance; R6) before the array: the filter removes the noise of ib, of both
* diodes and of the NMOS mirror; what is left is the array devices' own noise. The cmim goes
* to VREG, the array's source, so VREG ripple leaves Vsg untouched.
* Array: hv PMOS units 1u/6u, each Ilsb = 20 uA/22 = 0.91 uA; bit k has 2^k units, the fixed
* part 137 units. Every unit's current flows always: a pair of transmission gates steers it
* into itune (bit high) or into a dump diode sized as the ring's itune diode (bit low), so each
* unit's drain stays near the itune voltage and a code step moves little charge (a series switch
* would let the drain swing to VREG and dump ~0.5 pC into itune at a coarse carry).
* Codes arrive at VDDD (kit buffers in the loop); each bit has a kit inverter and an hv
* current-mirror level shifter to VREG, whose output and its inverse drive the switch pair.
*
* Sizes cite the project's tables (build/tables, tt), and the block's own runs (build/work/vco).
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng.
* MOS mismatch in the kit scales as 1/sqrt(m*w*l): m=N is one device of N units' area.

*------------------------------------------------------------------------------------------
* banddac_bit: nu array units, their steering pair (ns switch units) and the level shifter
*------------------------------------------------------------------------------------------
.subckt banddac_bit vreg vddd vss b pg itune dump nu=1 ns=1
* array units: 1u/6u hv PMOS at 0.91 uA, Vsg ~1.2 V: strong inversion (the tables stop at
* L=4u; gmid_hvp L=4u, 0.91 uA/um -> gm/ID 3.8, the nearest row), for low current noise and
* sigma(I)/I ~1% a unit (the kit's 4.5 mV*um Avt over 6 um2); long against flicker
xmu n pg vreg vreg sg13_hv_pmos w=1u l=6u m={nu}
* steering: transmission gates (hv NMOS, gate at VREG when on; hv PMOS, n-well at VREG, gate
* at vss when on), 2.5u/0.45u each per 16 units: the drop stays under ~50 mV, so every unit sees
* nearly the same Vsd. NMOS alone lost its overdrive with itune near 1.16 V and VREG at 2.1 V
* (body effect: the mean LSB fell 19%, banddac_dc); the PMOS carries the top of the range
xson itune hi n vss sg13_hv_nmos w=2.5u l=0.45u m={ns}
xsonp itune lo n vreg sg13_hv_pmos w=2.5u l=0.45u m={ns}
xsof dump lo n vss sg13_hv_nmos w=2.5u l=0.45u m={ns}
xsofp dump hi n vreg sg13_hv_pmos w=2.5u l=0.45u m={ns}
* level shifter, without positive feedback (a cross-coupled one flips as a latch, and a DC
* sweep over the codes then needed gmin stepping at 37 of 41 codes: build/work/vco/o8):
* b high -> xn1 sinks ~5 uA from the diode xp1 -> xp2 lifts hi to VREG (xn2 off); b low ->
* xn2 pulls hi to vss. 5 uA flows only while the bit is high. lo = not hi from a VREG inverter.
xinv bb b vddd vss sg13g2_inv_1
xn1 a b vss vss sg13_hv_nmos w=0.5u l=2u
xp1 a a vreg vreg sg13_hv_pmos w=0.5u l=1u
xp2 hi a vreg vreg sg13_hv_pmos w=1u l=1u
xn2 hi bb vss vss sg13_hv_nmos w=1u l=1u
xpi lo hi vreg vreg sg13_hv_pmos w=0.5u l=0.45u
xni lo hi vss vss sg13_hv_nmos w=0.5u l=0.45u
xcwn n vss cparasitic c=2f
.ends banddac_bit

*------------------------------------------------------------------------------------------
* banddac: top
*------------------------------------------------------------------------------------------
.subckt banddac vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib itune
* reference: ib into a 20u/4u hv NMOS diode: tables gmid_hvn L=4u, 1 uA/um -> gm/ID 6.4,
* Vgs 0.88 V (the ib node, inside 0.5-2.0 V); 1:1 mirror
xmn0 ib ib vss vss sg13_hv_nmos w=20u l=4u ng=2
xmn1 pd ib vss vss sg13_hv_nmos w=20u l=4u ng=2
* PMOS diode: 22 array units carry the 20 uA, so Ilsb = 0.91 uA: 496 LSB span 1.5-4.5 GHz of
* the ring's curve (ring_tune, tt: 172 uA at 1.5 GHz, 606 uA at 4.4 GHz); a fine LSB is then
* 7.5 MHz (0.37%) at 2.0 GHz and 5.6 MHz (0.18%) at 3.2 GHz
xmpd pd pd vreg vreg sg13_hv_pmos w=1u l=6u m=22
* filter (R6): rhigh meander of 15 segments of 36 um (1.6 M), cmim 52u x 52u (4.1 pF) to VREG,
* plus ~13 pF of array gate: 5.0 kHz at tt, 7 time constants 223 us (banddac_dc); the v2i's
* like filter moves 0.63-1.83x over the corners, so this one stays under 10 kHz
xrf pd pg vss rhigh w=0.5u l=36u b=14
xcf pg vreg cap_cmim w=52u l=52u
* fixed part: 137 units (125 uA; with the V-to-I's 40 uA at vmid, code 8 gives 172 uA),
* always into itune through a switch like the others' (equal Vsd)
xmu0 n0 pg vreg vreg sg13_hv_pmos w=1u l=6u m=137
xs0 itune vreg n0 vss sg13_hv_nmos w=2.5u l=0.45u m=9
xs0p itune vss n0 vreg sg13_hv_pmos w=2.5u l=0.45u m=9
* bits: nu = 2^k units, ns = switch units (one per 16 array units, at least one)
xb0 vreg vddd vss b0 pg itune dump banddac_bit nu=1 ns=1
xb1 vreg vddd vss b1 pg itune dump banddac_bit nu=2 ns=1
xb2 vreg vddd vss b2 pg itune dump banddac_bit nu=4 ns=1
xb3 vreg vddd vss b3 pg itune dump banddac_bit nu=8 ns=1
xb4 vreg vddd vss b4 pg itune dump banddac_bit nu=16 ns=1
xb5 vreg vddd vss b5 pg itune dump banddac_bit nu=32 ns=2
xb6 vreg vddd vss b6 pg itune dump banddac_bit nu=64 ns=4
xb7 vreg vddd vss b7 pg itune dump banddac_bit nu=128 ns=8
xb8 vreg vddd vss b8 pg itune dump banddac_bit nu=256 ns=16
* dump diode: as the ring's itune diode (4 x 10u/1u; gmid_hvn L=1u, 2.5-8 uA/um -> Vgs
* 0.83-1.0 V), so the dump node sits near itune
xmdd dump dump vss vss sg13_hv_nmos w=40u l=1u ng=4
* wire loads: the array's gate line, the itune and dump buses along the array
xcwg pg vss cparasitic c=50f
xcwi itune vss cparasitic c=30f
xcwd dump vss cparasitic c=30f
.ends banddac
