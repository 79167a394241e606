* ------------------------------------------------------------------------------------------
* v2i: V-to-I converter on VREG, Gm set by an rppd
* ------------------------------------------------------------------------------------------

.subckt v2i vreg vss vctrl vmid ib itune

* reference diode
* gmid_hvn L=2u, 0.25 uA/um: gm/ID 14, Vgs 0.66 V
xmr ib ib vss vss sg13_hv_nmos w=80u l=2u ng=8

* reference filter
* rhigh 2.8 M, cmim 8.7 pF plus ~2 pF of tail gates: 4.9 kHz at tt, 3.1-9.0 kHz over the
* corners and -40/125 C (bench v2i_gm)
xrf ib vtf vss rhigh w=0.5u l=36u b=25
xcf vtf vss cap_cmim w=76u l=76u

* tails, 40 uA each
* I0 = 40 uA keeps itune positive over the window (16-64 uA for vctrl 0.9-1.9 V).
* Keep vdsat at 0.14 V (gmid_hvn L=2u, 0.25 uA/um): the vctrl follower's source sits only
* 0.25 V above vss at vctrl 0.9 V, and a W/L 40 tail left saturation (Gm +45% at the low edge).
xmt1 s1 vtf vss vss sg13_hv_nmos w=160u l=2u ng=16
xmt2 s2 vtf vss vss sg13_hv_nmos w=160u l=2u ng=16

* source followers
* weak inversion, gm/ID 22-24 (gmid_hvn L=0.45u/0.6u): 1/gm ~0.9 k against 16 k of R
xm1 d1 vctrl s1 vss sg13_hv_nmos w=160u l=0.5u ng=16
xm2 d2 vmid s2 vss sg13_hv_nmos w=160u l=0.5u ng=16

* degeneration
* rppd ~16.4 k: Gm ~48.6 uA/V, 300 MHz/V at 6.17 MHz/uA (bench ring_tune, tt)
* Gm follows 1/R_rppd: 41-55 uA/V over the corners, +-2.3% over the window at tt (bench v2i_gm)
xrg s1 s2 vss rppd w=1u l=63u

* PMOS diodes and output mirror
* Keep the diode on d2 too, so both followers see the same Vds at vmid.
* gmid_hvp L=1u, 1-1.6 uA/um: Vsg 0.89-0.96 V, so the vctrl follower stays saturated to 1.9 V
xp1 d1 d1 vreg vreg sg13_hv_pmos w=40u l=1u ng=4
xp2 d2 d2 vreg vreg sg13_hv_pmos w=40u l=1u ng=4
xpo itune d1 vreg vreg sg13_hv_pmos w=40u l=1u ng=4

* wire loads
xcw1 s1 vss cparasitic c=5f
xcw2 s2 vss cparasitic c=5f
xcwd d1 vss cparasitic c=5f
xcwo itune vss cparasitic c=10f
.ends v2i
