* search_divider bench
* ------------------------------------------------------------------------------------------
* search_divider: divider path at the fastest search setting
* ------------------------------------------------------------------------------------------

* Run only through benches/measure. It writes ics.inc (the DC part's operating point from
* search_op, the ring and divider path running from loop_start, the counters from
* counters_start) and sets f_expect (the tuning bench's f_vmid_high_ghz at this temperature),
* tmax and tcheck (where the search for DIVCLK edges starts).
.include ics.inc
.param f_expect=4.8e9 tmax=3.8e-12 tcheck=200n

* ---- bounds of a running ring
* swing: ring.sp holds the settled low level 0.50 V under VREG, and a running stage swings
* 0.30-0.37 V; half the settled level stays far above a dead ring's noise (under 10 mV, T3).
* frequency: seven fine LSBs above the tuning bench's mid code add about 2%, the IP's own
* references a few percent; the step tmax (T/55 at f_expect) stays within T/50 up to 1.10x.
.param swing_min=0.25 f_low=0.95 f_high=1.10

* ---- supplies
* package resistance, 0.1 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.1

* ---- enable and codes through kit buffers
* band: every bit high
xben en vddd vddd 0 sg13g2_buf_1
xbf8 b8 vddd vddd 0 sg13g2_buf_1
xbf7 b7 vddd vddd 0 sg13g2_buf_1
xbf6 b6 vddd vddd 0 sg13g2_buf_1
xbf5 b5 vddd vddd 0 sg13g2_buf_1
xbf4 b4 vddd vddd 0 sg13g2_buf_1
xbf3 b3 vddd vddd 0 sg13g2_buf_1
xbf2 b2 vddd vddd 0 sg13g2_buf_1
xbf1 b1 vddd vddd 0 sg13g2_buf_1
xbf0 b0 vddd vddd 0 sg13g2_buf_1

* C = 26 = 011010 (PC = 13, S = 0), P = 0
xbc5 c5 0 vddd 0 sg13g2_buf_1
xbc4 c4 vddd vddd 0 sg13g2_buf_1
xbc3 c3 vddd vddd 0 sg13g2_buf_1
xbc2 c2 0 vddd 0 sg13g2_buf_1
xbc1 c1 vddd vddd 0 sg13g2_buf_1
xbc0 c0 0 vddd 0 sg13g2_buf_1
xbp2 p2 0 vddd 0 sg13g2_buf_1
xbp1 p1 0 vddd 0 sg13g2_buf_1
xbp0 p0 0 vddd 0 sg13g2_buf_1

* ---- bias and regulator, as top/fracn_top.sp
xbias vdda 0 vbg ib_ldo ib_dac ib_v2i ib_cp ib_vwin ib_phmux ib_presc ib_div ib_cnt ib_ob bias
xldo vdda 0 vbg ib_ldo en vreg vmid ldo

* ---- oscillator
* Tie the V-to-I's vctrl to vmid, as the pump's hold does during band search.
xdac vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ib_dac itune banddac
xv2i vreg 0 vmid vmid ib_v2i itune v2i
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcitw itune 0 cparasitic c=10f

* ring to phmux route, 5 fF a phase as in the tuning bench
xcr0p ph0_p 0 cparasitic c=5f
xcr0n ph0_n 0 cparasitic c=5f
xcr1p ph1_p 0 cparasitic c=5f
xcr1n ph1_n 0 cparasitic c=5f
xcr2p ph2_p 0 cparasitic c=5f
xcr2n ph2_n 0 cparasitic c=5f
xcr3p ph3_p 0 cparasitic c=5f
xcr3n ph3_n 0 cparasitic c=5f

* ---- divider path, as top/fracn_top.sp
xmux vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ib_phmux
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ib_presc pck_p pck_n presc
xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib_cnt mc tc ps2 ps1 ps0 counters
xdivc vdda vddd 0 div_p div_n ib_div divclk cml2cmos
xcpckp pck_p 0 cparasitic c=10f
xcpckn pck_n 0 cparasitic c=10f
xcdivp div_p 0 cparasitic c=5f
xcdivn div_n 0 cparasitic c=5f
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcps2 ps2 0 cparasitic c=10f
xcps1 ps1 0 cparasitic c=10f
xcps0 ps0 0 cparasitic c=10f
xcdivclk divclk 0 cparasitic c=30f

* output buffer and its 100 fF load
xob vdda vddd 0 ck2_p ck2_n ib_ob clkout outbuf
Cload clkout 0 100f

* PFD input stand-in (a kit buffer)
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* ---- bias sinks
* the pump's and the window's outputs, into diode-connected kit devices as in loop_start
xsink3 ib_cp ib_cp 0 0 sg13_hv_nmos w=2u l=2u
xsink4 ib_vwin ib_vwin 0 0 sg13_hv_nmos w=2u l=2u

* ---- transient
* Hold the initial conditions through the operating point, without uic (run B's start). KLU:
* run B's deck converged with it in about two minutes, and not with SPARSE.
.option method=trap klu
.tran {tmax} 2u 0 {tmax}
.csparam tcheck_v={tcheck} tmax_v={tmax} fexp_v={f_expect} vddd_v={vddd}
.csparam swing_v={swing_min} flow_v={f_low} fhigh_v={f_high}
.save v(ph0_p) v(ph0_n) v(divclk) v(pck_p) v(pck_n) v(tc) v(mc) v(div_p) v(div_n) v(itune) v(vreg)
+ v(xmux.pk_p) v(xmux.pk_n) v(xmux.tcl_p) v(xmux.tcl_n) v(xmux.rtc_p) v(xmux.rtc_n)
+ v(xmux.c0_p) v(xmux.c0_n) v(xmux.r4m_p) v(xmux.r4m_n) v(xmux.r4_p) v(xmux.r4_n)

.control
set filetype=binary
let half = vddd_v/2

* ---- early check of the ring
* Stop at once if ph0 does not swing between 4 and 12 ns: a dead ring makes no count.
let measured = 1
stop when time > 12n
run
let dph = v(ph0_p) - v(ph0_n)
let dhi = -1
let dlo = 1
meas tran dhi max dph from=4n to=12n
meas tran dlo min dph from=4n to=12n
unlet dph
let search_early_swing_v = dhi
if -dlo < dhi
  let search_early_swing_v = -dlo
end
print search_early_swing_v
write search_divider.raw
if search_early_swing_v < swing_v
  echo "search_divider: ph0's differential amplitude is under the bound at 12 ns: the ring does not run"
  let measured = 0
end

* ---- run until 32 divider cycles can be judged
* Skip the first 2 ns and two divider cycles (the counters start from power-up), then take 33
* DIVCLK edges. Pause at tcheck and every 5 ns after it, up to 1.2 tcheck, and write the saved
* nodes every 20 ns before it, so that a run cut off by its time limit leaves them. The edge
* search past the last edge fails by design, and benches/measure allows that measure (te) alone
* to fail.
let skipped = vector(2)*0
let edges = vector(34)*0
let count = 0
if measured
  let tlimit = 1.2*tcheck_v
  let tnow = 12e-9
  while tnow < tcheck_v - 20e-9
    let tnow = tnow + 20e-9
    delete all
    stop when time > $&tnow
    resume
    write search_divider.raw
  end
  let tnow = tcheck_v
  delete all
  stop when time > $&tnow
  resume
  let enough = 0
  while enough = 0
    let count = 0
    let skip = 0
    let tw = 2e-9
    while count < 33
      let te = -1
      meas tran te when v(divclk)=$&half rise=1 td=$&tw
      if te < 0
        break
      end
      if skip < 2
        let skipped[skip] = te
        let skip = skip + 1
      else
        let edges[count] = te
        let count = count + 1
      end
      let tw = te + 0.1e-9
    end
    if count >= 33
      if tnow > edges[32] + 1e-9
        let enough = 1
      end
    end
    if tnow > tlimit
      let enough = 1
    end
    if enough = 0
      write search_divider.raw
      delete all
      let tnow = tnow + 5e-9
      stop when time > $&tnow
      resume
    end
  end
end
write search_divider.raw
if count < 33
  echo "search_divider: fewer than 33 DIVCLK edges after the skip"
  let measured = 0
end

* ---- ring check over the two skipped cycles
* ph0's differential amplitude both ways, and its frequency over 40 periods
if measured
  let tw0 = skipped[0]
  let tw1 = edges[0]
  let dph = v(ph0_p) - v(ph0_n)
  let dhi = -1
  let dlo = 1
  meas tran dhi max dph from=$&tw0 to=$&tw1
  meas tran dlo min dph from=$&tw0 to=$&tw1
  let ta = -1
  let tb = -1
  meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=$&tw0
  meas tran tb when v(ph0_p)=v(ph0_n) rise=41 td=$&tw0
  let search_swing_v = dhi
  if -dlo < dhi
    let search_swing_v = -dlo
  end
  let search_fcheck_ghz = 40e-9/(tb - ta)
  print search_swing_v search_fcheck_ghz
  if ta < 0 | tb < 0 | tb > tw1
    echo "search_divider: fewer than 41 ph0 edges before the judged cycles"
    let measured = 0
  end
  if search_swing_v < swing_v
    echo "search_divider: ph0's differential amplitude is under the bound: the ring does not run"
    let measured = 0
  end
  if search_fcheck_ghz < flow_v*fexp_v*1e-9 | search_fcheck_ghz > fhigh_v*fexp_v*1e-9
    echo "search_divider: the ring's frequency is outside the bound around f_expect"
    let measured = 0
  end
end

* ---- VCO count of each of 32 whole cycles
* The 26th rising ph0 edge after a DIVCLK edge must come before the next one, the 27th after it.
* Each cycle's swing is checked too, so that a ring that dies later is not counted.
if measured
  let errors = 0
  let swing_least = 1
  let i = 0
  while i < 32
    let tw = edges[i]
    let tnext = edges[i + 1]
    let t26 = -1
    let t27 = -1
    meas tran t26 when v(ph0_p)=v(ph0_n) rise=26 td=$&tw
    meas tran t27 when v(ph0_p)=v(ph0_n) rise=27 td=$&tw
    if t26 < 0 | t27 < 0
      let measured = 0
      break
    end
    if t26 > tnext | t27 <= tnext
      let errors = errors + 1
    end
    let chi = -1
    let clo = 1
    meas tran chi max dph from=$&tw to=$&tnext
    meas tran clo min dph from=$&tw to=$&tnext
    if chi < swing_least
      let swing_least = chi
    end
    if -clo < swing_least
      let swing_least = -clo
    end
    let i = i + 1
  end
  if swing_least < swing_v
    echo "search_divider: ph0's amplitude fell under the bound in a judged cycle"
    let measured = 0
  end
end

* ---- ring frequency over 200 periods from the first judged edge
if measured
  let ta = -1
  let tb = -1
  let t0 = edges[0]
  meas tran ta when v(ph0_p)=v(ph0_n) rise=1 td=$&t0
  meas tran tb when v(ph0_p)=v(ph0_n) rise=201 td=$&t0
  if ta < 0 | tb < 0
    let measured = 0
  end
end
if measured
  if (tb - ta)/200 < 50*tmax_v
    echo "search_divider: the step is coarser than T/50 of the ring"
    let measured = 0
  end
end
if measured
  let search_count_errors = errors
  let search_cycles = 32
  let search_fring_ghz = 200e-9/(tb - ta)
  let search_swing_least_v = swing_least
  print search_count_errors search_cycles search_fring_ghz search_swing_least_v
end
print measured
.endc
