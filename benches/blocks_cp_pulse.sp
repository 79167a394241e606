* ------------------------------------------------------------------------------------------
* blocks_cp_pulse: pump charge of short pulses against vctrl and code
* ------------------------------------------------------------------------------------------
* The pump with its real bias and regulator (vmid), loaded by the loop filter. The filter's
* ground side returns through the ammeter vamm to a bench staircase vs, so vctrl steps with vs
* and i(vamm) is the charge that the pump moves into the filter (T4). UP and DN come from bench
* sources through 200 ohm into the detector's output cells (buf_1, then buf_2 and inv_2).
* 48 ns of transient a code and level; CPU minutes in Design failures, section 7.

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}

* ------------------------------------------------------------------------------------------
* bias and regulator
* ------------------------------------------------------------------------------------------
* Bias outputs that feed no block here sink into diode-connected kit devices.
xbias   vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xsink2  ib_dac   ib_dac   0 0 sg13_hv_nmos w=4u l=1u
xsink3  ib_v2i   ib_v2i   0 0 sg13_hv_nmos w=4u l=1u
xsink5  ib_vwin  ib_vwin  0 0 sg13_hv_nmos w=4u l=1u
xsink6  ib_phmux ib_phmux 0 0 sg13_hv_nmos w=4u l=1u
xsink7  ib_presc ib_presc 0 0 sg13_hv_nmos w=4u l=1u
xsink8  ib_div   ib_div   0 0 sg13_hv_nmos w=4u l=1u
xsink9  ib_cnt   ib_cnt   0 0 sg13_hv_nmos w=4u l=1u
xsink10 ib_ob    ib_ob    0 0 sg13_hv_nmos w=4u l=1u
xtiehi  hi vddd 0 sg13g2_tiehi
xtielo  lo vddd 0 sg13g2_tielo
xben    en hi vddd 0 sg13g2_buf_1
xldo    vdda 0 vbg ib_ldo en vreg vmid ldo

* ------------------------------------------------------------------------------------------
* schedule
* ------------------------------------------------------------------------------------------
* From 100 ns, for each level of vctrl, rising: vs steps in 4 ns at the start of 48 ns with no
* pulse, which let the cascode bias lines settle from the step; then a block of four 8 ns slots
* for each code, the codes rising at even levels and falling at odd ones:
*   slot 0  idle after the code's step
*   slot 1  a pair of pulses of width b settles the UP and DN latches
*   slot 2  UP of width a from 0.5 ns, DN of width a from 4.5 ns
*   slot 3  UP of width b from 0.5 ns, DN of width b from 4.5 ns
* so that UP and DN each come every 8 ns, as in the loop, and each lies alone in its half slot.
* A pair of pulses at 20 and 24 ns sets the latches first, as the logic's first pulses do.
* Widths a and b at the sources, 0.6 and 1.8 ns: every corner's reset delay up to that delay
* plus 2T at 2.0 GHz with margin (T14); the pump's own widths are read at its inputs. The
* codes, the levels and every source below come from benches/blocks.py (pulse_schedule), which
* writes them and the run's length in place of the marker line and the tran line.
* schedule sources

* ------------------------------------------------------------------------------------------
* drive
* ------------------------------------------------------------------------------------------
rup  sup1 tup  200
rdn  sdn1 tdn  200
ric3 sic3 tic3 200
ric2 sic2 tic2 200
ric1 sic1 tic1 200
ric0 sic0 tic0 200
xuq  qu tup vddd 0 sg13g2_buf_1
xu1  up  qu vddd 0 sg13g2_buf_2
xu2  upb qu vddd 0 sg13g2_inv_2
xdq  qd tdn vddd 0 sg13g2_buf_1
xd1  dn  qd vddd 0 sg13g2_buf_2
xd2  dnb qd vddd 0 sg13g2_inv_2
xc3  icp3   tic3 vddd 0 sg13g2_buf_1
xc2  icp2   tic2 vddd 0 sg13g2_buf_1
xc1  icp1   tic1 vddd 0 sg13g2_buf_1
xc0  icp0   tic0 vddd 0 sg13g2_buf_1
xb1  bleed1 lo   vddd 0 sg13g2_buf_1
xb0  bleed0 lo   vddd 0 sg13g2_buf_1
* hold for the first 10 ns puts the UP latch in its dump state, as the logic's reset does
vhold shold 0 pwl(0 {vddd} 10n {vddd} 10.04n 0)
rhold_in shold thold 200
xh   hold   thold vddd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------------------
* pump and filter
* ------------------------------------------------------------------------------------------
xcp  vdda vddd 0 up upb dn dnb icp3 icp2 icp1 icp0 bleed1 bleed0 hold vmid ib_cp vctrl cp
xcvw vctrl 0 cparasitic c=20f
xlpf vctrl ret lpf
* vctrl's DC path, returned through the ammeter too, so that its current counts as the pump's:
* 2 k holds vctrl within millivolts of vs against the idle current and lets the operating
* point's offset decay in 124 ns; at 125 MHz it carries 15% of the current that C2 does
rhold vctrl ret 2k
vamm ret vsn 0

* The UP switch latch starts in its dump state, as the logic's hold leaves it.
* no .ic of the latch: hold sets it, and the held nodes stalled the bias's npn13G2 at fast
.option method=trap
.save v(up) v(dn) v(vctrl) i(vamm)
.control
set noaskquit
* plain operating point: the transient one (optran) met NaN in the bias's npn13G2 at fast
tran 10p tstop 0 100p
write blocks_cp_pulse.raw
.endc
