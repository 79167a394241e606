* presc: CML 2/3 dual-modulus prescaler of npn13G2 on VDDA (aucoresynth, IHP SG13G2)
*
*   presc vdda vddd vss ck_p ck_n mc ib pck_p pck_n
*
* ck_p/ck_n  VDDA CML (high ~ VDDA, 0.30-0.45 V a side) from phmux's auxiliary buffer of stage 0 (phi0)
* mc         VDDD CMOS from the counters: high = divide by 3 (level-shifted here)
* ib         20 uA from the bias block, sunk by the diode xmb; every tail mirrors it
* pck_p/n    VDDA CML out (0.41 V a side) to phmux's TC retimer clock and the counters' converter
*
* Two CML flip-flops (master-slave latches, the outputs change on ck rising):
*   FF1: D1 = NOR(Q1, Q2)        FF2: D2 = Q1 AND M = NOR(Q1b, Mb)
* The NOR of each master is wired: its input transistors share the tracking pair's emitter with a
* reference transistor on vref (half a swing below VDDA), so every latch has only two levels
* (data/hold over clock) and the clock needs one follower. States (Q1,Q2): 00 -> 10 -> (0,M) -> 00:
* divide by 3 when M = 1, by 2 when M = 0. pck = Q1b: pck rises at the ck edge where Q1 falls, and
* that same edge samples M for the pck period it starts.
* Modulus path: mc (VDDD CMOS) switches 200 uA into a resistor (mb, VDDA level, about vref); a CML
* retiming flop R takes mb on rk, the internal pck (Q1b) through a CML buffer and followers (about
* 40 ps after pck at the pins), and gives rb, the M that FF2 samples. So mc, set by the counters
* after pck edge j, is taken at edge j+1 and sets the period that starts at edge j+2: the
* counters' path (pck at the pins -> converter -> flop -> mc -> mb) has one pck period (2T) plus
* rk's lag less R's setup, with no clock-to-pck of this block in it; its only edge to beat is the
* next one, so no VCO frequency below the limit puts it on a sampling edge. (Without R, mc went
* straight to FF2: the path then had 2T less this block's clock-to-pck, it missed at 4.6 GHz (tt),
* and a late mc moved the swallow a period later, or two: Design failures.) The counters send
* their mc pulse for this (blocks/counters.sp).
*
* Sizes. Reference figures are the project's tables (build/tables, tt unless named):
*  - hv nmos mirror unit w=4u l=1u at 20 uA = 5 uA/um: tables gmid_hvn: L=1u, gm/ID=6 ->
*    5.6 uA/um, Vgs 0.94 V, vdsat 0.27 V; the tails sit at 1.4-1.6 V, far above vdsat. L = 1u
*    for output resistance (gm/gds 100) so the tail current holds over the tail node's swing.
*  - latches 160 uA (8 units): tables cml_delay (3.3 V, 1 unit, 0.4 V, 200 uA, fanout 2, 20 fF):
*    45 ps a stage (slow corner 59 ps) at 200 uA, against a quarter ck period of 54 ps at
*    4.6 GHz; at 160 uA bench presc_fmax divides by 2 to its top frequency (8 GHz) and by 3 to
*    7 GHz at tt, so the margin covers the layout (at 240 uA, the first cut, both reached 8 GHz).
*  - npn13G2 Nx=1 throughout: at 0.1-0.3 mA it runs at fT 150-220 GHz (tables npn_ft, Vce = 1 V),
*    far below its 2.6 mA fT peak; a larger device would only add capacitance.
*  - latch loads rppd w=1u l=8.4u: 256.9 ohm/sq * 8.4 + 70 ohm heads = 2228 ohm (tables
*    res_sheet) -> 0.36 V a side at 160 uA; Vbc of the top pairs stays <= 0.36 V.
*  - vref: rppd l=33u (8548 ohm) with one 20 uA unit = 0.171 V below VDDA, half the latch swing;
*    the wired NOR then sees +-0.18 V about vref (exp(0.18/26 mV) ~ 1000:1 steering).
*  - clock followers 160 uA each: they drive 4 clock-pair bases plus wire (~30 fF), falling edge
*    slew 160 uA / 30 fF = 5 mV/ps, 0.36 V in 70 ps, a third of a ck period at 4.6 GHz.
*  - output buffer 300 uA, rppd l=5u (1354 ohm) -> 0.41 V a side into its loads (retimer clock
*    follower, converter follower, 10 fF of wire a side in the top level).
*  - R: 160 uA latches like the divider's (it samples a slow single-ended mb, so it needs the
*    gain), its clock buffer 100 uA into rppd l=13.7u (3590 ohm, 0.36 V) and 100 uA followers:
*    R runs at the pck rate (<= 2.3 GHz).
*  - modulus switch: one hv nmos (w=20u l=0.45u ng=4, 10 uA/um at 200 uA: gm/ID ~ 7.5, Vgs 0.86 V
*    from the 0.45u rows of tables gmid_hvn) between mb and a 10-unit (200 uA) mirror; mb's load
*    rppd l=6.5u (1740 ohm) gives 0.35 V, centred on vref like the latch outputs, with ~22 fF on
*    mb (switch drain, R's input base, wire): tau 38 ps. With mc low the mirror rests in triode
*    at 0 V and draws nothing; when mc rises the switch starts with its full Vgs. hv device: its
*    drain sees VDDA. A first cut (an hv pair steered by mc and an inverted mc, 100 uA, 0.5 V on
*    4951 ohm) took 108 ps from mc to mb (Design failures).
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuit computes them from w and ng.
* Wire loads: kit cparasitic estimates of this block's own routes (clock spine to four latches
* 8 fF a side, latch outputs 3 fF, R's clock 3 fF, mb 5 fF); the routes to other blocks are in
* top/fracn_top.sp.
* Current at tt: bench presc_fmax prints it (2.1-2.3 mA from VDDA; budget about 2 mA / 6.6 mW).

.subckt presc_latch vdda vss d_p d_n trk hld ib o_p o_n mt=8 lr=8.4u
* CML D latch: tracks d while trk is above hld, holds on the cross-coupled pair otherwise
xqd1 o_n d_p et vss npn13G2 Nx=1
xqd2 o_p d_n et vss npn13G2 Nx=1
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1
* loads rppd w=1u l=lr, tail mt mirror units of 20 uA
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch

.subckt presc_latch_nor vdda vss a b vref trk hld ib o_p o_n mt=8 lr=8.4u
* CML D latch whose data is NOR(a, b): a or b above vref pulls o_p low, else the vref device pulls o_n
xqa o_p a et vss npn13G2 Nx=1
xqb o_p b et vss npn13G2 Nx=1
xqr o_n vref et vss npn13G2 Nx=1
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch_nor

.subckt presc_latch_ref vdda vss a vref trk hld ib o_p o_n mt=8 lr=8.4u
* CML D latch with a single-ended data input a against vref (o_p follows a)
xqa o_n a et vss npn13G2 Nx=1
xqr o_p vref et vss npn13G2 Nx=1
xqh1 o_n o_p eh vss npn13G2 Nx=1
xqh2 o_p o_n eh vss npn13G2 Nx=1
xqc1 et trk tl vss npn13G2 Nx=1
xqc2 eh hld tl vss npn13G2 Nx=1
xrp vdda o_p vss rppd w=1u l={lr}
xrn vdda o_n vss rppd w=1u l={lr}
xmt tl ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m={mt}
xwp o_p vss cparasitic c=3f
xwn o_n vss cparasitic c=3f
.ends presc_latch_ref

.subckt presc vdda vddd vss ck_p ck_n mc ib pck_p pck_n
* bias: the 20 uA of ib into one mirror unit (diode, Vgs ~ 0.93 V)
xmb ib ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
* clock followers: one Vbe down so the clock pairs sit under the data pairs; 160 uA each
xefp vdda ck_p ckl_p vss npn13G2 Nx=1
xefn vdda ck_n ckl_n vss npn13G2 Nx=1
xmefp ckl_p ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=8
xmefn ckl_n ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=8
xwckp ckl_p vss cparasitic c=8f
xwckn ckl_n vss cparasitic c=8f
* reference of the wired NORs: 20 uA through 8548 ohm, 0.171 V below VDDA; 150 fF holds it
* against the base-current steps of the reference devices
xrref vdda vref vss rppd w=1u l=33u
xmref vref ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1
xcref vref vss cap_cmim w=10u l=10u
* modulus control: mc (VDDD) switches 200 uA into the 1740 ohm load: mb = VDDA - 0.35 V when mc
* is high, VDDA when it is low (the mirror below then rests in triode with no current)
xmm1 mb mc ms vss sg13_hv_nmos w=20u l=0.45u ng=4
xmmt ms ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=10
xrm vdda mb vss rppd w=1u l=6.5u
xwmb mb vss cparasitic c=5f
* retiming flop R: takes mb on the rising edge of rk, the internal pck (Q1b) through a CML buffer
* (100 uA into 3590 ohm) and 100 uA followers, so R samples ~40 ps after pck at the pins; it gives
* rb (= mb one pck period later, about vref) to FF2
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
xrm1 vdda vss mb vref rk_n rk_p ib rm_p rm_n presc_latch_ref
xrs1 vdda vss rm_p rm_n rk_p rk_n ib rb rbn presc_latch
* FF1 (masters track while ck is low, slaves while ck is high)
xm1 vdda vss s1_p s2_p vref ckl_n ckl_p ib m1_p m1_n presc_latch_nor
xs1 vdda vss m1_p m1_n ckl_p ckl_n ib s1_p s1_n presc_latch
* FF2
xm2 vdda vss s1_n rb vref ckl_n ckl_p ib m2_p m2_n presc_latch_nor
xs2 vdda vss m2_p m2_n ckl_p ckl_n ib s2_p s2_n presc_latch
* output buffer, pck = Q1b: 300 uA, 1354 ohm loads -> 0.41 V a side
xqo1 pck_n s1_n eo vss npn13G2 Nx=1
xqo2 pck_p s1_p eo vss npn13G2 Nx=1
xrop vdda pck_p vss rppd w=1u l=5u
xron vdda pck_n vss rppd w=1u l=5u
xmot eo ib vss vss sg13_hv_nmos w=4u l=1u ng=1 m=15
.ends presc
