* ring: four-stage differential npn13G2 CML ring oscillator on VREG (2.2 V; designed for 2.1-2.3 V).
*
* Every tail mirrors the current sunk at itune. Each load is an rppd resistor in parallel with
* an hv PMOS in triode whose gate vbp comes from a replica-bias loop, so that the load is
* R = Vsw/I at full current: the swing holds while the stage delay ~ R*C = Vsw*C/I falls with
* the current, and f follows itune. The rppd alone is the load at the bottom of the range
* (itune ~ 110 uA, where it gives the full target swing): it keeps the load linear where the PMOS
* is barely on. PMOS loads alone swung 0.23 V at 1.7 GHz and 0.38 V at 4.3 GHz, and f rose
* only 2.4x for 4x the current (the triode curve is far from linear at small overdrive);
* rppd alone would hold f at 1/(R*C) whatever the current (see the vco notes in Design failures).
*
* Phases: each stage is non-inverting (out_p follows in_p one stage delay, T/8, later) and the
* wrap from stage 3 into stage 0 is crossed, so phk_p lags ph0_p by k*T/8: phi k = phk_p,
* phi k+4 = phk_n. Every stage carries the same load (R8): the next ring stage, the same wire and,
* in the loop, its three phmux buffers; the replica and the swing amplifier sit on no ring node.
*
* Sizes cite the project's tables (build/tables, tt) where they bear on them, else the block's
* own runs (build/work/vco).
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng.
* npn13G2 units: Nx=1 (emitter 0.07 x 0.90 um); pairs are four separate instances a side (R5):
* the kit draws the npn's area mismatch (qarea) once per instance, so m=4 would give one shared
* draw (checked: m=4 gives 4x one device's current); MOS mismatch scales as 1/sqrt(m*w*l), so m
* or ng on a MOS device is one device of that area.

*------------------------------------------------------------------------------------------
* ring_stage: one CML buffer. in_p high steers the tail into out_n (out_p high).
*------------------------------------------------------------------------------------------
.subckt ring_stage vreg vss in_p in_n out_p out_n vbp vt
* pair: 4 units a side (R5); 1.2 mA at 3.2 GHz = 0.3 mA a unit on the on side: tables npn_ft
* Nx=1, 0.32 mA, Vce 0.6 V -> fT 193 GHz, beta 770 (the peak, 2 mA a unit, is not needed; the
* kit's valid range is ic < 3 mA a unit)
xqa1 out_n in_p e vss npn13G2 Nx=1
xqa2 out_n in_p e vss npn13G2 Nx=1
xqa3 out_n in_p e vss npn13G2 Nx=1
xqa4 out_n in_p e vss npn13G2 Nx=1
xqb1 out_p in_n e vss npn13G2 Nx=1
xqb2 out_p in_n e vss npn13G2 Nx=1
xqb3 out_p in_n e vss npn13G2 Nx=1
xqb4 out_p in_n e vss npn13G2 Nx=1
* tail: 3x the itune diode (12 fingers of its 10u/1u unit against 4); L = 1u, twice the hv
* minimum, against flicker; tables gmid_hvn: L=1u, 10 uA/um (itune 400 uA) -> gm/ID 4.7,
* Vgs 1.05 V, vdsat 0.34 V (3.7-16 uA/um over the range: gm/ID 7.1-3.8); Vds ~1.2 V (emitter)
xmt e vt vss vss sg13_hv_nmos w=120u l=1u ng=12
* loads: rppd 1.5 k (0.5 V at 333 uA of tail, itune 111 uA) in parallel with an hv PMOS in
* triode (hv: VREG across the gate would stress lv oxide); 48u/0.45u carries the rest up to
* 1.9 mA of tail at 0.5 V with vbp near 0.45 V (own sweep: 10u/0.45u carries 240 uA at Vsd
* 0.35 V, Vg 0.6 V; the gm/ID tables hold saturation only); fingers of 6 um; rppd 2 um wide
xrfp vreg out_p vss rppd w=2u l=11.5u
xrfn vreg out_n vss rppd w=2u l=11.5u
xlp out_p vbp vreg vreg sg13_hv_pmos w=48u l=0.45u ng=8
xln out_n vbp vreg vreg sg13_hv_pmos w=48u l=0.45u ng=8
* delay: 3.2 GHz needs 39 ps a stage at 1.2 mA; a bare stage is far faster (tables cml_delay:
* 2.2 V, 4 units, 0.3 V, 1 mA, fan-out 2, 50 fF -> 22.6 ps). The PMOS loads and the three
* phmux buffers give most of the node's capacitance; a differential cmim trims the rest (it
* counts twice a side), as two antiparallel halves so that either output sees the same plate:
* 2.9u x 2.9u (13 fF each) puts 3.2 GHz at itune = 400 uA (ring_tune, tt)
xcd1 out_p out_n cap_cmim w=2.9u l=2.9u
xcd2 out_n out_p cap_cmim w=2.9u l=2.9u
* wire loads: outputs to the next stage and across to the phmux buffers' edge, emitter node
xcwp out_p vss cparasitic c=8f
xcwn out_n vss cparasitic c=8f
xcwe e vss cparasitic c=2f
.ends ring_stage

*------------------------------------------------------------------------------------------
* ring_swing: replica half stage and swing amplifier. The replica (a quarter of a stage: one
* unit fully on, a quarter tail, a quarter load) is forced to the settled low level
* VREG - Vsw by the amplifier acting on vbp; vref = VREG - Vsw from an rhigh divider.
*------------------------------------------------------------------------------------------
.subckt ring_swing vreg vss vt vbp
* replica: base at VREG as the on device's base is at the high level; rppd 4 x 1.5 k
xqr x vreg er vss npn13G2 Nx=1
xmtr er vt vss vss sg13_hv_nmos w=30u l=1u ng=3
xrfr vreg x vss rppd w=0.5u l=11.5u
xlr x vbp vreg vreg sg13_hv_pmos w=12u l=0.45u ng=2
* swing reference: rhigh meanders (w=0.5u) of 5 and 17 segments of 36 um (~100 k a segment):
* VREG - vref = 5/22 VREG = 0.50 V at 2.2 V, the settled low level of a fully switched stage;
* running, a stage never settles and swings 0.30-0.37 V over 1-4.4 GHz (ring_tune, tt). Same
* material, so the ratio holds over the rhigh spread. The cmim across the top holds VREG - vref
* (the swing) through VREG ripple and filters the divider's noise (5 || 17 segments = 386 k with
* 2.4 pF: 170 kHz, far under the loop bandwidth)
xrt vreg vref vss rhigh w=0.5u l=36u b=4
xrb vref vss vss rhigh w=0.5u l=36u b=16
xcref vreg vref cap_cmim w=40u l=40u
* amplifier: symmetrical OTA with an hv NMOS pair (it draws no DC current from the divider);
* tables gmid_hvn: L=1u, 2.5 uA/um -> gm/ID 8.3, Vgs 0.83 V, near the Vsg of its PMOS diodes
* (gmid_hvp: L=1u, 1.6 uA/um -> gm/ID 5.9, Vsg 0.96 V), so the pair keeps Vds ~ 0.4 V
xma ca x so vss sg13_hv_nmos w=20u l=1u ng=2
xmb cb vref so vss sg13_hv_nmos w=20u l=1u ng=2
* tail: one 10u/1u unit = itune/4 (100 uA at 3.2 GHz); the loop's gain follows the ring's
xmto so vt vss vss sg13_hv_nmos w=10u l=1u ng=1
* PMOS diodes and 1:1 mirrors: the a side's current pulls vbp up, the b side's (through the
* NMOS mirror: gmid_hvn L=1u, 5 uA/um -> gm/ID 6.3) pulls it down; vbp carries the eight load
* gates (~1 pF): one dominant pole
xpa ca ca vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpb cb cb vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpo vbp ca vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xpc nd cb vreg vreg sg13_hv_pmos w=32u l=1u ng=4
xnd nd nd vss vss sg13_hv_nmos w=10u l=1u ng=1
xno vbp nd vss vss sg13_hv_nmos w=10u l=1u ng=1
xcwx x vss cparasitic c=3f
xcwv vbp vss cparasitic c=20f
.ends ring_swing

*------------------------------------------------------------------------------------------
* ring: top
*------------------------------------------------------------------------------------------
.subckt ring vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
* itune diode: 4 units of 10u/1u hv NMOS; itune 0.88-1.17 V over 150-650 uA (tables gmid_hvn,
* L=1u), inside the interface's 0.5-1.6 V
xmd itune itune vss vss sg13_hv_nmos w=40u l=1u ng=4
xs0 vreg vss ph3_n ph3_p ph0_p ph0_n vbp itune ring_stage
xs1 vreg vss ph0_p ph0_n ph1_p ph1_n vbp itune ring_stage
xs2 vreg vss ph1_p ph1_n ph2_p ph2_n vbp itune ring_stage
xs3 vreg vss ph2_p ph2_n ph3_p ph3_n vbp itune ring_stage
xsw vreg vss itune vbp ring_swing
xcwi itune vss cparasitic c=10f
.ends ring
