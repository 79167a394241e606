* v2i: V-to-I converter on VREG. Sources I0 + Gm*(vctrl - vmid) into itune, Gm set by an rppd.
*
* Two hv NMOS source followers, gates at vctrl and vmid (no DC current from either: the loop
* filter and the regulator's divider stay unloaded), each with a 40 uA tail; an rppd between
* their sources carries (vctrl - vmid)*Gm, so the vctrl follower carries 40 uA + that current.
* Its drain current is mirrored 1:1 by hv PMOS into itune: I0 = 40 uA keeps the output positive
* over the window (16-64 uA for vctrl 0.9-1.9 V; v2i_gm, tt). The vmid follower's drain has a
* matching PMOS diode, so both followers see the same Vds at vmid.
* Gm = (1/n)/(R + (1/gm1 + 1/gm2)/n), n the body-effect slope: the followers are wide (weak
* inversion), so the resistor sets most of it and Gm tracks 1/R_rppd.
* The tails are fed from ib (20 uA, bias) through the block's own RC of <= 10 kHz (R6).
*
* Sizes cite the project's tables (build/tables, tt), and the block's own runs (build/work/vco).
* v2i_gm, tt: Gm 47.9 uA/V at vmid, 46.4-47.9 over the window (+-2.3%), monotonic; over the
* corners and -40/125 C: 41-55 uA/V (it follows 1/R_rppd), within +-5.3% over the window.
* MOS junction areas: as/ad/ps/pd are left at 0, so the kit's subcircuits compute them from w
* and ng.

.subckt v2i vreg vss vctrl vmid ib itune
* reference: ib into an 80u/2u hv NMOS diode: tables gmid_hvn L=2u, 0.25 uA/um -> gm/ID 14,
* Vgs 0.66 V (the ib node, inside 0.5-2.0 V)
xmr ib ib vss vss sg13_hv_nmos w=80u l=2u ng=8
* filter (R6): rhigh meander of 26 segments of 36 um (2.8 M), cmim 76u x 76u (8.7 pF) plus the
* tails' gates (~2 pF) to vss: 4.9 kHz at tt, 3.1-9.0 kHz over the corners and -40/125 C
* (v2i_gm); 1.3 M with 4 pF gave 19 kHz, 2.6 M with 7.4 pF 11 kHz at fast, 125 C
xrf ib vtf vss rhigh w=0.5u l=36u b=25
xcf vtf vss cap_cmim w=76u l=76u
* tails: 2x the diode (160u/2u), 40 uA each; gmid_hvn L=2u, 0.25 uA/um -> vdsat 0.14 V, as
* the vctrl follower's source sits only 0.25 V above vss at vctrl = 0.9 V (with W/L = 40 and
* 40u/1u followers it sat at 0.16 V, the tail left saturation and Gm rose 45% at the low
* edge: build/work/vco/t7)
xmt1 s1 vtf vss vss sg13_hv_nmos w=160u l=2u ng=16
xmt2 s2 vtf vss vss sg13_hv_nmos w=160u l=2u ng=16
* followers: 160u/0.5u, weak inversion: gmid_hvn L=0.45u/0.6u, 0.25 uA/um -> gm/ID 24/22,
* Vgs 0.59/0.63 V (plus the body effect); 1/gm ~0.9 k against the 16 k of R; the vctrl follower
* carries 16-64 uA over the window
xm1 d1 vctrl s1 vss sg13_hv_nmos w=160u l=0.5u ng=16
xm2 d2 vmid s2 vss sg13_hv_nmos w=160u l=0.5u ng=16
* degeneration: rppd 1u x 63u (~16.4 k): Gm ~48.6 uA/V for 300 MHz/V at the ring's
* 6.17 MHz/uA at 3.2 GHz (ring_tune, tt)
xrg s1 s2 vss rppd w=1u l=63u
* PMOS diodes (40u/1u: gmid_hvp L=1u, 1-1.6 uA/um -> gm/ID 7.2-5.9, Vsg 0.89-0.96 V, so d1
* ~1.25 V keeps the vctrl follower in saturation up to vctrl = 1.9 V) and the 1:1 output mirror
xp1 d1 d1 vreg vreg sg13_hv_pmos w=40u l=1u ng=4
xp2 d2 d2 vreg vreg sg13_hv_pmos w=40u l=1u ng=4
xpo itune d1 vreg vreg sg13_hv_pmos w=40u l=1u ng=4
* wire loads
xcw1 s1 vss cparasitic c=5f
xcw2 s2 vss cparasitic c=5f
xcwd d1 vss cparasitic c=5f
xcwo itune vss cparasitic c=10f
.ends v2i
