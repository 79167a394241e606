* ------------------------------------------------------------------------------------------
* outbuf: AC-coupled CML to CMOS driver for CLKOUT
* ------------------------------------------------------------------------------------------

.subckt outbuf vdda vddd vss in_p in_n ib clkout

* bias diode
xmb ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* followers, a phmux load like the others
* 200 uA into ~15 fF: falling edge under 30 ps; unit 5 uA/um (gmid_hvn L=1u)
xefp vdda in_p ep vss npn13G2 Nx=1
xefn vdda in_n en vss npn13G2 Nx=1
xmsp ep ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10
xmsn en ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10

* coupling
* Couple in AC and bias each inverter at its own threshold, so each side crosses mid-swing at
* every corner. The DC-coupled cml2cmos stopped toggling at 3.2 GHz slow (Design failures).
* 55 fF (cmim) against ~12 fF of gate: 0.82 of the swing
xcp ep xp cap_cmim w=6u l=6u
xcn en xn cap_cmim w=6u l=6u

* self-biased inverters, gain ~5
xip_n ap xp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xip_p ap xp vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2
xin_n an xn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xin_p an xn vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2

* feedback resistors
* rhigh 97.5 k (res_sheet, -20% at 125 C): corner ~30 MHz
xrfp ap xp vss rhigh w=0.5u l=30u
xrfn an xn vss rhigh w=0.5u l=30u

* second stage and keepers
* keepers pull the crossings together
xs2p bp ap vddd vss sg13g2_inv_16
xs2n bn an vddd vss sg13g2_inv_16
xkan bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u
xkap bn bp vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xkbn bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xkbp bp bn vddd vddd sg13_lv_pmos w=0.75u l=0.13u

* driver and dummy
* 100 fF, 20-80% in 40 ps: 1.8 mA mean (gmid_lvn and gmid_lvp L=0.13u: 0.38 and 0.17 mA/um)
* The slow corner is not met (bench outbuf_edges): rise 51-79 ps, fall 44-59 ps, duty 42.3-48.5%.
xdn clkout bn vss vss sg13_lv_nmos w=14u l=0.13u ng=6
xdp clkout bn vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8
xddn dd bp vss vss sg13_lv_nmos w=14u l=0.13u ng=6
xddp dd bp vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8

* wire loads: none inside, the routes are short
.ends outbuf
