* search_op bench
* ------------------------------------------------------------------------------------------
* search_op: filtered references of the fastest search setting
* ------------------------------------------------------------------------------------------

* Solve the band DAC's and the V-to-I's RC-filtered nodes at the highest coarse and fine codes
* with vctrl at vmid, so that the divider run can start them settled (their 25-35 us filters
* cannot settle in its transient). Hold itune at 1.0 V, near the ring's, since neither node
* depends on it.

* ---- supplies and stand-ins
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vreg vreg 0 2.2
vmids vmid_s 0 1.4
rmid vmid_s vmid 20k
rctl vmid_s vctrl 6k
iibd vdda ibd 20u
iibv vdda ibv 20u
vit itune 0 1.0

* ---- codes, every bit high through kit buffers
xbf8 b8 vddd vddd 0 sg13g2_buf_1
xbf7 b7 vddd vddd 0 sg13g2_buf_1
xbf6 b6 vddd vddd 0 sg13g2_buf_1
xbf5 b5 vddd vddd 0 sg13g2_buf_1
xbf4 b4 vddd vddd 0 sg13g2_buf_1
xbf3 b3 vddd vddd 0 sg13g2_buf_1
xbf2 b2 vddd vddd 0 sg13g2_buf_1
xbf1 b1 vddd vddd 0 sg13g2_buf_1
xbf0 b0 vddd vddd 0 sg13g2_buf_1

* ---- band DAC and V-to-I
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ibd itune banddac
xv2i vreg 0 vctrl vmid ibv itune v2i

.control
op
let pg_off = v(xdac.pg) - v(vreg)
let vtf = v(xv2i.vtf)
let itune_ua = abs(i(vit))*1e6
print pg_off vtf itune_ua
.endc
