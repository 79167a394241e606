* outbuf: CML to 1.2 V CMOS output driver for CLKOUT (aucoresynth, IHP SG13G2)
*
*   outbuf vdda vddd vss in_p in_n ib clkout
*
* in_p/in_n  VDDA CML (high ~ VDDA, 0.30-0.45 V a side): phmux's auxiliary buffer of stage 2 (phi2)
* ib         20 uA from the bias block, sunk by the diode xmb; the followers mirror it
* clkout     VDDD CMOS, 2.0-3.2 GHz into 100 fF (the core clock tree's input), rises with in_p
*
* CLKOUT is a continuous clock of 50 % duty, so this block couples it in AC (unlike cml2cmos,
* which must also pass DIV, high for one pck period in eight or more, and so is DC-coupled):
*   1. npn followers on in_p/in_n (200 uA, hv mirrors) drive the coupling caps, so phmux's buffer
*      sees two follower bases, as for every other phase-buffer load (R8);
*   2. cap_cmim 6x6 um into a self-biased lv inverter on each side (rhigh from its output to its
*      input holds the input at the inverter's own threshold): each side crosses at the middle of
*      its input's swing whatever the corner does to the threshold;
*   3. a kit inv_16 a side, with weak cross-coupled keepers between them, so the two sides'
*      crossings pull together;
*   4. the driver (nmos 14 um, pmos 22 um) on the n side into the 100 fF load; the same devices
*      on the p side as a dummy, so both sides see equal loads.
* A first cut (the project's cml2cmos, DC-coupled, with a driver) ran 45-49 % at tt but its
* comparators stopped toggling at 3.2 GHz at the slow corner (Design failures).
*
* Sizes (tables in build/tables, tt unless named):
*  - hv nmos mirror unit w=4u l=1u at 20 uA (tables gmid_hvn: L=1u, gm/ID=6 -> 5.6 uA/um), 10
*    units a follower: 200 uA into ~15 fF (cap in series with the inverter's gate) keeps the
*    follower's falling edge under 30 ps.
*  - coupling cap 6x6 um: 1.5 fF/um2 (tables cmim) -> 55 fF against ~12 fF of inverter gate:
*    0.82 of the follower's swing reaches the inverter.
*  - rhigh w=0.5u l=30u: 1619 ohm/sq * 60 + 320 = 97.5 kohm (tables res_sheet; -20 % at 125 C):
*    with 55 fF the coupling's corner is ~30 MHz, far below 2 GHz.
*  - first inverters nmos 4 um / pmos 6 um (l=0.13u): gain ~5 about their threshold.
*  - driver: 100 fF from 20 % to 80 % of 1.2 V is 72 fC, 1.8 mA mean in 40 ps; an lv nmos gives
*    0.38 mA/um and a pmos 0.17 mA/um at |Vgs| = 1.2 V (tables gmid_lvn / gmid_lvp, L=0.13u):
*    ~5 mA nmos, ~3.7 mA pmos at mid-swing.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuit computes them from w and ng.
* Wire loads: kit cparasitic is not yet placed inside this block (its routes are short); the
*    CLKOUT route is the load's.
* Bench outbuf_edges (schematic): tt 2.0/2.6/3.2 GHz: rise 34/34/36 ps, fall 29/30/30 ps, duty
* 49.1/49.5/48.7 %, 2.7/3.0/3.3 mW; fast: 21-23 ps, 49-50 %, 3.1-3.9 mW; slow: NOT MET
* (rise 51-79 ps, fall 44-59 ps, duty 48.5/42.3/44.6 %).

.subckt outbuf vdda vddd vss in_p in_n ib clkout
* bias diode: 20 uA, Vgs ~ 0.93 V
xmb ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
* 1. followers, 200 uA each
xefp vdda in_p ep vss npn13G2 Nx=1
xefn vdda in_n en vss npn13G2 Nx=1
xmsp ep ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10
xmsn en ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10
* 2. coupling caps and self-biased inverters: xp follows in_p about the threshold, ap falls with in_p
xcp ep xp cap_cmim w=6u l=6u
xcn en xn cap_cmim w=6u l=6u
xip_n ap xp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xip_p ap xp vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2
xin_n an xn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xin_p an xn vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2
xrfp ap xp vss rhigh w=0.5u l=30u
xrfn an xn vss rhigh w=0.5u l=30u
* 3. second stage (bp rises with in_p, bn falls with in_p) and weak cross-coupled keepers
xs2p bp ap vddd vss sg13g2_inv_16
xs2n bn an vddd vss sg13g2_inv_16
xkan bn bp vss vss sg13_lv_nmos w=0.5u l=0.13u
xkap bn bp vddd vddd sg13_lv_pmos w=0.75u l=0.13u
xkbn bp bn vss vss sg13_lv_nmos w=0.5u l=0.13u
xkbp bp bn vddd vddd sg13_lv_pmos w=0.75u l=0.13u
* 4. driver: clkout = NOT bn, rises with in_p; dummy on bp
xdn clkout bn vss vss sg13_lv_nmos w=14u l=0.13u ng=6
xdp clkout bn vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8
xddn dd bp vss vss sg13_lv_nmos w=14u l=0.13u ng=6
xddp dd bp vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8
.ends outbuf
