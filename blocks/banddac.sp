* ------------------------------------------------------------------------------------------
* banddac: nine-bit tail-current DAC for the ring
* ------------------------------------------------------------------------------------------

* ---- banddac_bit: array units, steering pair and level shifter
.subckt banddac_bit vreg vddd vss b pg itune dump nu=1 ns=1

* array units
* 1u/6u hv PMOS at 0.91 uA, long against flicker (gmid_hvp L=4u, the nearest row: gm/ID 3.8);
* sigma(I)/I ~1% a unit. Kit MOS mismatch scales as 1/sqrt(m*w*l), so m=N is one device of N units.
xmu n pg vreg vreg sg13_hv_pmos w=1u l=6u m={nu}

* steering pair
* Steer every unit's current into itune or into the dump, never switch it off: a series switch
* lets the drain swing to VREG and dumps ~0.5 pC into itune at a coarse carry.
* Use full transmission gates: NMOS alone lost its overdrive at itune 1.16 V and VREG 2.1 V
* (mean LSB -19%, bench banddac_dc). 2.5u/0.45u per 16 units: under ~50 mV drop
xson itune hi n vss sg13_hv_nmos w=2.5u l=0.45u m={ns}
xsonp itune lo n vreg sg13_hv_pmos w=2.5u l=0.45u m={ns}
xsof dump lo n vss sg13_hv_nmos w=2.5u l=0.45u m={ns}
xsofp dump hi n vreg sg13_hv_pmos w=2.5u l=0.45u m={ns}

* level shifter to VREG
* Keep it free of positive feedback: a cross-coupled shifter latched, and the code sweep then
* needed gmin stepping at 37 of 41 codes. 5 uA flows only while the bit is high.
xinv bb b vddd vss sg13g2_inv_1
xn1 a b vss vss sg13_hv_nmos w=0.5u l=2u
xp1 a a vreg vreg sg13_hv_pmos w=0.5u l=1u
xp2 hi a vreg vreg sg13_hv_pmos w=1u l=1u
xn2 hi bb vss vss sg13_hv_nmos w=1u l=1u

* VREG inverter
xpi lo hi vreg vreg sg13_hv_pmos w=0.5u l=0.45u
xni lo hi vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire loads
xcwn n vss cparasitic c=2f
.ends banddac_bit

* ---- banddac: top
.subckt banddac vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib itune

* reference diode and mirror
* gmid_hvn L=4u: gm/ID 6.4
xmn0 ib ib vss vss sg13_hv_nmos w=20u l=4u ng=2
xmn1 pd ib vss vss sg13_hv_nmos w=20u l=4u ng=2

* PMOS diode, 22 units
* Ilsb 0.91 uA: 496 LSB span 1.5-4.5 GHz (bench ring_tune, tt); fine LSB 0.37% at 2.0 GHz
xmpd pd pd vreg vreg sg13_hv_pmos w=1u l=6u m=22

* reference filter
* rhigh 1.6 M, cmim 4.1 pF plus ~13 pF of array gate: 5.0 kHz at tt (bench banddac_dc).
* Return the cmim to VREG, the array's source, so VREG ripple leaves Vsg untouched.
xrf pd pg vss rhigh w=0.5u l=36u b=14
xcf pg vreg cap_cmim w=52u l=52u

* fixed part, 137 units
* 125 uA; with the V-to-I's 40 uA, code 8 gives 172 uA. Its always-on switch keeps Vsd equal.
xmu0 n0 pg vreg vreg sg13_hv_pmos w=1u l=6u m=137
xs0 itune vreg n0 vss sg13_hv_nmos w=2.5u l=0.45u m=9
xs0p itune vss n0 vreg sg13_hv_pmos w=2.5u l=0.45u m=9

* bits
* 2^k units, a switch per 16
xb0 vreg vddd vss b0 pg itune dump banddac_bit nu=1 ns=1
xb1 vreg vddd vss b1 pg itune dump banddac_bit nu=2 ns=1
xb2 vreg vddd vss b2 pg itune dump banddac_bit nu=4 ns=1
xb3 vreg vddd vss b3 pg itune dump banddac_bit nu=8 ns=1
xb4 vreg vddd vss b4 pg itune dump banddac_bit nu=16 ns=1
xb5 vreg vddd vss b5 pg itune dump banddac_bit nu=32 ns=2
xb6 vreg vddd vss b6 pg itune dump banddac_bit nu=64 ns=4
xb7 vreg vddd vss b7 pg itune dump banddac_bit nu=128 ns=8
xb8 vreg vddd vss b8 pg itune dump banddac_bit nu=256 ns=16

* dump diode
* copy of the ring's itune diode
xmdd dump dump vss vss sg13_hv_nmos w=40u l=1u ng=4

* wire loads
xcwg pg vss cparasitic c=50f
xcwi itune vss cparasitic c=30f
xcwd dump vss cparasitic c=30f
.ends banddac
