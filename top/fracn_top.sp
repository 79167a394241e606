* ------------------------------------------------------------------------------------------
* fracn_top: the synthesizer's analog blocks wired together
* ------------------------------------------------------------------------------------------

* Include it in the loop deck, never list it as a cell: a listed parent would hide its
* children's layouts. Wire loads are kit cparasitic estimates of the floorplan's routes: short
* CML hops 5-10 fF, cross-block code lines 10 fF, the DIVCLK and REFCLK runs to the logic 30 fF.

.subckt fracn_top vdda vddd vss ref_in clkout divclk refclk pe_ok vc_hi vc_lo
+ c5 c4 c3 c2 c1 c0 p2 p1 p0
+ b8 b7 b6 b5 b4 b3 b2 b1 b0 icp3 icp2 icp1 icp0 bleed1 bleed0 hold en wsel

* REFCLK through a kit buffer
xrefbuf refclk ref_in vddd vss sg13g2_buf_2
xcrefw refclk vss cparasitic c=30f

* bias, regulator
xbias vdda vss vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda vss vbg ib_ldo en vreg vmid ldo

* oscillator
xdac vreg vddd vss b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_dac itune banddac
xv2i vreg vss vctrl vmid ib_v2i itune v2i
xring vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcitw itune vss cparasitic c=10f

* detector, pump, filter, window
xpfd vddd vss refclk divclk wsel up upb dn dnb pe_ok pfd
xcp vdda vddd vss up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib_cp vctrl cp
xlpf vctrl vss lpf
xvwin vdda vddd vss vctrl ib_vwin vc_hi vc_lo vwin
xcvcw vctrl vss cparasitic c=20f

* divider
xmux vdda vddd vss ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0
+ ib_phmux ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd vss ck0_p ck0_n mc ib_presc pck_p pck_n presc
xcnt vdda vddd vss pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib_cnt mc tc ps2 ps1 ps0 counters
xdivc vdda vddd vss div_p div_n ib_div divclk cml2cmos
xcpckp pck_p vss cparasitic c=10f
xcpckn pck_n vss cparasitic c=10f
xcdivp div_p vss cparasitic c=5f
xcdivn div_n vss cparasitic c=5f
xctcw tc vss cparasitic c=10f
xcmcw mc vss cparasitic c=10f
xcps2 ps2 vss cparasitic c=10f
xcps1 ps1 vss cparasitic c=10f
xcps0 ps0 vss cparasitic c=10f
xcdivclk divclk vss cparasitic c=30f

* output
xob vdda vddd vss ck2_p ck2_n ib_ob clkout outbuf
.ends fracn_top
