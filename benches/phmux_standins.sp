* ------------------------------------------------------------------------------------------
* phmux_standins: bench ring and dividers of the multiplexer benches
* ------------------------------------------------------------------------------------------
* Keep these bench stand-ins apart from blocks/: the multiplexer's timing benches predate
* the ring and counters and still run on them

* Stand-in ring (NOT blocks/ring.sp): four differential npn13G2 CML stages on VREG, pairs of
* four unit devices, rppd loads of length rl (w=1u), tails mirrored (x ~3) from the current
* sunk at itune. phi k = phk_p, phi k+4 = phk_n.
.subckt phmux_sti_ringstage vreg vss in_p in_n out_p out_n vb rl=3u
xq1a out_n in_p t vss npn13G2 Nx=1
xq1b out_n in_p t vss npn13G2 Nx=1
xq1c out_n in_p t vss npn13G2 Nx=1
xq1d out_n in_p t vss npn13G2 Nx=1
xq2a out_p in_n t vss npn13G2 Nx=1
xq2b out_p in_n t vss npn13G2 Nx=1
xq2c out_p in_n t vss npn13G2 Nx=1
xq2d out_p in_n t vss npn13G2 Nx=1
xr1 vreg out_n vss rppd w=1u l={rl}
xr2 vreg out_p vss rppd w=1u l={rl}
xqt t vb et vss npn13G2 Nx=8
xre et vss vss rppd w=2u l=1u
xcw1 out_p vss cparasitic c=10f
xcw2 out_n vss cparasitic c=10f
.ends phmux_sti_ringstage
.subckt phmux_sti_ring vreg vss itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n rl=3u
xqd itune vb ed vss npn13G2 Nx=2
xrd ed vss vss rppd w=0.5u l=1u
xqh vreg itune vb vss npn13G2 Nx=1
xrh vb vss vss rppd w=0.5u l=20u
xs0 vreg vss ph3_n ph3_p ph0_p ph0_n vb phmux_sti_ringstage rl={rl}
xs1 vreg vss ph0_p ph0_n ph1_p ph1_n vb phmux_sti_ringstage rl={rl}
xs2 vreg vss ph1_p ph1_n ph2_p ph2_n vb phmux_sti_ringstage rl={rl}
xs3 vreg vss ph2_p ph2_n ph3_p ph3_n vb phmux_sti_ringstage rl={rl}
.ends phmux_sti_ring

* Stand-in prescaler (NOT blocks/presc.sp): divide by 2 only, a CML toggle flop of phmux's own
* cells at 250 uA clocked by ck through a follower (its clock input is a follower pair, the
* load phmux's dummy on stage 1 copies), output at VDDA CML levels, with its own bias from ib.
.subckt phmux_sti_presc vdda vss ck_p ck_n ib pck_p pck_n
xb vdda vss ib vtb vtbl vcas phmux_bias
xef vdda vss ck_p ck_n k_p k_n phmux_ef lr=23.6u
xff vdda vss pck_n pck_p k_p k_n pck_p pck_n vtbl phmux_dff lrl=5.16u lre=2.59u
.ends phmux_sti_presc

* Stand-in load of the output buffer's clock input (NOT blocks/outbuf.sp): a follower pair.
.subckt phmux_sti_obload vdda vss in_p in_n
xef vdda vss in_p in_n y_p y_n phmux_ef lr=23.6u
.ends phmux_sti_obload
