* tuning_op bench
* ------------------------------------------------------------------------------------------
* tuning_op: first solve of the tuning deck's DC part
* ------------------------------------------------------------------------------------------

* The bias, the regulator, the band DAC and the V-to-I on their transistors at the tuning
* sweep's first point (band 0, fine code 8, Vctrl 0.9 V through R1), with the node names of
* benches/tuning.sp. Hold the ring by its DC load (benches/behav/ring_hold.sp, added by
* benches/measure) for this solve alone: the transient operating point cannot settle while the
* ring oscillates. benches/measure sets the tuning deck's .nodeset from this point.

* ---- supplies
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 0.5
vvddd vddd 0 {vddd}

* ---- bias and regulator, as top/fracn_top.sp
xben en vddd vddd 0 sg13g2_buf_1
xbias vdda 0 vbg ib_ldo ibd ibv ib_cp ib_vwin phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo
xsink4 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink5 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u
xsink7 ib_presc ib_presc 0 0 sg13_hv_nmos w=2u l=2u
xsink8 ib_div ib_div 0 0 sg13_hv_nmos w=2u l=2u
xsink9 ib_cnt ib_cnt 0 0 sg13_hv_nmos w=2u l=2u
xsink10 ib_ob ib_ob 0 0 sg13_hv_nmos w=2u l=2u

* ---- Vctrl 0.9 V through R1
vctl vctrl_s 0 0.9
rctl vctrl_s vctrl 6k

* ---- codes: band 0, fine 8
vlo lo 0 0
vhi hi 0 {vddd}
xbf8 b8 lo vddd 0 sg13g2_buf_1
xbf7 b7 lo vddd 0 sg13g2_buf_1
xbf6 b6 lo vddd 0 sg13g2_buf_1
xbf5 b5 lo vddd 0 sg13g2_buf_1
xbf4 b4 lo vddd 0 sg13g2_buf_1
xbf3 b3 hi vddd 0 sg13g2_buf_1
xbf2 b2 lo vddd 0 sg13g2_buf_1
xbf1 b1 lo vddd 0 sg13g2_buf_1
xbf0 b0 lo vddd 0 sg13g2_buf_1

* ---- oscillator, the ring by its DC load
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ibd itune banddac
xv2i vreg 0 vctrl vmid ibv itune v2i
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring_hold
xwit itune 0 cparasitic c=10f

* ---- phase buffers' bias by a diode
* Sink ib_phmux into a diode here: with phmux's bias and buffers in this solve, a self-heating
* npn13G2 met NaN in the first Newton pass (Design failures). The tuning deck solves them.
xsink6 phmux phmux 0 0 sg13_hv_nmos w=2u l=2u

.control
* operating point through the transient fallback, DC supplies
* Run it 400 us, over 13 time constants of the DAC's and the V-to-I's 27-30 us filters.
* benches/measure checks both filters within 1 mV.
optran 1 1 1 10n 400u 0
op
print all
.endc
