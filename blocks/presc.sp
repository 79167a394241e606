* ------------------------------------------------------------------------------------------
* presc: CML 2/3 dual-modulus prescaler of npn13G2
* ------------------------------------------------------------------------------------------

* ---- presc_latch: CML D latch
.subckt presc_latch vdda vss d_p d_n trk hld ib o_p o_n mt=8 lr=8.4u

* data, hold and clock pairs
* npn13G2 Nx=1: fT 150-220 GHz at 0.1-0.3 mA (npn_ft); a larger device only adds capacitance
xqd1 o_n d_p et vss npn13G2 Nx=1
xqd2 o_p d_n et vss npn13G2 Nx=1
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1

* loads and tail
* rppd l=8.4u, 2228 ohm (res_sheet): 0.36 V at 160 uA
* 160 uA: cml_delay 45 ps a stage at 200 uA, 59 ps slow, against 54 ps at 4.6 GHz;
* bench presc_fmax divides by 2 to 8 GHz and by 3 to 7 GHz at tt
* mirror unit 4u/1u, 5 uA/um (gmid_hvn L=1u: Vgs 0.94 V, vdsat 0.27 V); L = 1u for gm/gds 100
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}

* wire loads
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch

* ---- presc_latch_nor: CML D latch of NOR(a, b)
.subckt presc_latch_nor vdda vss a b vref trk hld ib o_p o_n mt=8 lr=8.4u

* wired NOR
* Share the emitter with a reference device on vref, so the latch keeps two levels and the
* clock needs one follower.
xqa o_p a et vss npn13G2 Nx=1
xqb o_p b et vss npn13G2 Nx=1
xqr o_n vref et vss npn13G2 Nx=1

* hold and clock pairs
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1

* loads and tail
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}

* wire loads
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch_nor

* ---- presc_latch_ref: CML D latch of a against vref
.subckt presc_latch_ref vdda vss a vref trk hld ib o_p o_n mt=8 lr=8.4u

* data pair
xqa o_n a et vss npn13G2 Nx=1
xqr o_p vref et vss npn13G2 Nx=1

* hold and clock pairs
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1

* loads and tail
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}

* wire loads
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch_ref

* ---- presc: top
.subckt presc vdda vddd vss ck_p ck_n mc ib pck_p pck_n

* bias diode
xmb ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1

* clock followers
* 160 uA into ~30 fF: 0.36 V in 70 ps, a third of a ck period at 4.6 GHz
xefp vdda ck_p ckl_p vss npn13G2 Nx=1
xefn vdda ck_n ckl_n vss npn13G2 Nx=1
xmefp ckl_p ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=8
xmefn ckl_n ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=8
xwckp ckl_p vss cparasitic c=8f
xwckn ckl_n vss cparasitic c=8f

* NOR reference
* 20 uA through 8548 ohm: half a swing below VDDA, +-0.18 V of steering about vref.
* 150 fF holds it against the base-current steps of the reference devices
xrref vdda vref vss rppd w=1u l=33u
xmref vref ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
xcref vref vss cap_cmim w=10u l=10u

* modulus switch
* Switch the current with one hv device over a resting mirror: it starts with its full Vgs,
* where a steered pair took 108 ps from mc to mb (Design failures).
* 200 uA into 1740 ohm: 0.35 V, centred on vref; ~22 fF on mb, tau 38 ps
xmm1 mb mc ms vss sg13_hv_nmos w=20u l=0.45u ng=4
xmmt ms ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10
xrm vdda mb vss rppd w=1u l=6.5u
xwmb mb vss cparasitic c=5f

* modulus retiming
* Retime mc on the internal pck before FF2: straight to FF2 the path missed at 4.6 GHz (tt) and
* a late mc moved the swallow by a period or two (Design failures). The counters' mc path is
* then one pck period, with no clock-to-pck of this block in it.

* R clock buffer and followers
* 100 uA into 3590 ohm, 0.36 V; R samples ~40 ps after pck at the pins
xqd1 rd_n s1_n ed vss npn13G2 Nx=1
xqd2 rd_p s1_p ed vss npn13G2 Nx=1
xrdp vdda rd_p vss rppd w=1u l=13.7u
xrdn vdda rd_n vss rppd w=1u l=13.7u
xmdt ed ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=5
xerp vdda rd_p rk_p vss npn13G2 Nx=1
xern vdda rd_n rk_n vss npn13G2 Nx=1
xmerp rk_p ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=5
xmern rk_n ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=5
xwrkp rk_p vss cparasitic c=3f
xwrkn rk_n vss cparasitic c=3f

* retiming flop R
xrm1 vdda vss mb vref rk_n rk_p ib rm_p rm_n presc_latch_ref
xrs1 vdda vss rm_p rm_n rk_p rk_n ib rb rbn presc_latch

* FF1, D = NOR(Q1, Q2)
* masters track while ck is low
xm1 vdda vss s1_p s2_p vref ckl_n ckl_p ib m1_p m1_n presc_latch_nor
xs1 vdda vss m1_p m1_n ckl_p ckl_n ib s1_p s1_n presc_latch

* FF2, D = Q1 AND M
xm2 vdda vss s1_n rb vref ckl_n ckl_p ib m2_p m2_n presc_latch_nor
xs2 vdda vss m2_p m2_n ckl_p ckl_n ib s2_p s2_n presc_latch

* output buffer, pck = Q1b
* 300 uA into 1354 ohm: 0.41 V a side
xqo1 pck_n s1_n eo vss npn13G2 Nx=1
xqo2 pck_p s1_p eo vss npn13G2 Nx=1
xrop vdda pck_p vss rppd w=1u l=5u
xron vdda pck_n vss rppd w=1u l=5u
xmot eo ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=15
.ends presc
