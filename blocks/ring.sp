* ------------------------------------------------------------------------------------------
* ring: four-stage npn13G2 CML ring oscillator
* ------------------------------------------------------------------------------------------

* ---- ring_stage: one CML buffer stage
.subckt ring_stage vreg vss in_p in_n out_p out_n vbp vt

* pair, four units a side
* Place four separate instances, never m=4: the kit draws npn area mismatch once per instance.
* 0.3 mA a unit at 3.2 GHz: fT 193 GHz at Vce 0.6 V (npn_ft)
xqa1 out_n in_p e vss npn13G2 Nx=1
xqa2 out_n in_p e vss npn13G2 Nx=1
xqa3 out_n in_p e vss npn13G2 Nx=1
xqa4 out_n in_p e vss npn13G2 Nx=1
xqb1 out_p in_n e vss npn13G2 Nx=1
xqb2 out_p in_n e vss npn13G2 Nx=1
xqb3 out_p in_n e vss npn13G2 Nx=1
xqb4 out_p in_n e vss npn13G2 Nx=1

* tail
* 3x the itune diode, L = 1u against flicker
* gmid_hvn L=1u, 10 uA/um: gm/ID 4.7, vdsat 0.34 V
xmt e vt vss vss sg13_hv_nmos w=120u l=1u ng=12

* loads
* Put an rppd in parallel with a triode PMOS: PMOS loads alone swung 0.23-0.38 V and f rose
* only 2.4x for 4x current, and rppd alone pins f at 1/(R*C) (Design failures).
* rppd 1.5 k, 0.5 V at 333 uA
xrfp vreg out_p vss rppd w=2u l=11.5u
xrfn vreg out_n vss rppd w=2u l=11.5u
* triode PMOS, up to 1.9 mA
* 48u/0.45u at 0.5 V with vbp near 0.45 V, from a sweep: the gm/ID tables hold saturation only
xlp out_p vbp vreg vreg sg13_hv_pmos w=48u l=0.45u ng=8
xln out_n vbp vreg vreg sg13_hv_pmos w=48u l=0.45u ng=8

* delay trim
* Split the cmim into two antiparallel halves so that both outputs see the same plate.
* 13 fF each: 3.2 GHz at itune 400 uA (bench ring_tune, tt); a bare stage is 22.6 ps (cml_delay)
xcd1 out_p out_n cap_cmim w=2.9u l=2.9u
xcd2 out_n out_p cap_cmim w=2.9u l=2.9u

* wire loads
xcwp out_p vss cparasitic c=8f
xcwn out_n vss cparasitic c=8f
xcwe e vss cparasitic c=2f
.ends ring_stage

* ---- ring_swing: replica half stage and swing amplifier
.subckt ring_swing vreg vss vt vbp

* replica, a quarter stage
* base at VREG, like an on device
xqr x vreg er vss npn13G2 Nx=1
xmtr er vt vss vss sg13_hv_nmos w=30u l=1u ng=3
xrfr vreg x vss rppd w=0.5u l=11.5u
xlr x vbp vreg vreg sg13_hv_pmos w=12u l=0.45u ng=2

* swing reference
* rhigh 5 and 17 segments: VREG - vref = 5/22 VREG = 0.50 V, the settled low level. A running
* stage never settles and swings 0.30-0.37 V over 1-4.4 GHz (bench ring_tune, tt).
* cmim 2.4 pF across the top: holds the swing through VREG ripple, 170 kHz filter
xrt vreg vref vss rhigh w=0.5u l=36u b=4
xrb vref vss vss rhigh w=0.5u l=36u b=16
xcref vreg vref cap_cmim w=40u l=40u

* amplifier pair
* hv NMOS, no DC current from the divider; gmid_hvn L=1u, 2.5 uA/um: gm/ID 8.3, Vgs 0.83 V
xma ca x so vss sg13_hv_nmos w=20u l=1u ng=2
xmb cb vref so vss sg13_hv_nmos w=20u l=1u ng=2

* amplifier tail
* itune/4, gain follows the ring
xmto so vt vss vss sg13_hv_nmos w=10u l=1u ng=1

* mirrors onto vbp
* vbp: eight load gates, one dominant pole
* gmid_hvp L=1u, 1.6 uA/um: Vsg 0.96 V
xpa ca ca vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpb cb cb vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpo vbp ca vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpc nd cb vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xnd nd nd vss vss sg13_hv_nmos w=10u l=1u ng=1
xno vbp nd vss vss sg13_hv_nmos w=10u l=1u ng=1

* wire loads
xcwx x vss cparasitic c=3f
xcwv vbp vss cparasitic c=20f
.ends ring_swing

* ---- ring: top
.subckt ring vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n

* itune diode
* 0.88-1.17 V over 150-650 uA (gmid_hvn L=1u)
xmd itune itune vss vss sg13_hv_nmos w=40u l=1u ng=4

* stages
* Cross the wrap from stage 3 into stage 0: the stages do not invert, so phk_p lags ph0_p by k*T/8.
xs0 vreg vss ph3_n ph3_p ph0_p ph0_n vbp itune ring_stage
xs1 vreg vss ph0_p ph0_n ph1_p ph1_n vbp itune ring_stage
xs2 vreg vss ph1_p ph1_n ph2_p ph2_n vbp itune ring_stage
xs3 vreg vss ph2_p ph2_n ph3_p ph3_n vbp itune ring_stage

* swing loop
xsw vreg vss itune vbp ring_swing

* wire loads
xcwi itune vss cparasitic c=10f
.ends ring
