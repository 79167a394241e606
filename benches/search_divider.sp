* search_divider bench
* ------------------------------------------------------------------------------------------
* search_divider: divider path at the fastest search setting
* ------------------------------------------------------------------------------------------

* filtered references, set by benches/measure from search_op
.param pg_off=-1.27 vtf=0.67
.param tstop=420n

* ---- supplies and stand-ins
* Ramp the supplies from zero and start with uic, because the kit's self-heating VBIC returns
* NaN in a Newton operating point of a deck this large.
vdda vdda 0 pwl(0 0 2n {vdd})
vddd vddd 0 pwl(0 0 2n {vddd})
vreg vreg_s 0 pwl(0 0 2n 2.2)
rvreg vreg_s vreg 1
vmids vmid_s 0 pwl(0 0 2n 1.4)
rmid vmid_s vmid 20k
rctl vmid_s vctrl 6k
iibd vdda ibd 20u
iibv vdda ibv 20u
iibm vdda ibm 20u
iibp vdda ibp 20u
iibc vdda ibc 20u
iibk vdda ibk 20u
iibo vdda ibo 20u

* ---- codes
* band: every bit high through kit buffers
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

* ---- oscillator
xdac  vreg vddd 0 b8 b7 b6 b5 b4 b3 b2 b1 b0 ibd itune banddac
xv2i  vreg 0 vctrl vmid ibv itune v2i
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcwit itune 0 cparasitic c=10f

* ring to phmux route
xcr0p ph0_p 0 cparasitic c=5f
xcr0n ph0_n 0 cparasitic c=5f
xcr1p ph1_p 0 cparasitic c=5f
xcr1n ph1_n 0 cparasitic c=5f
xcr2p ph2_p 0 cparasitic c=5f
xcr2n ph2_n 0 cparasitic c=5f
xcr3p ph3_p 0 cparasitic c=5f
xcr3n ph3_n 0 cparasitic c=5f

* ---- divider, wired as top/fracn_top.sp
xm vdda vddd 0 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n pck_p pck_n tc ps2 ps1 ps0 ibm
+ ck0_p ck0_n ck2_p ck2_n div_p div_n phmux
xpresc vdda vddd 0 ck0_p ck0_n mc ibp pck_p pck_n presc
xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ibc mc tc ps2 ps1 ps0 counters
xdivc vdda vddd 0 div_p div_n ibk divclk cml2cmos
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
xob vdda vddd 0 ck2_p ck2_n ibo clkout outbuf
cload clkout 0 100f

* PFD input stand-in (a kit buffer)
xpfdl pfdin divclk vddd 0 sg13g2_buf_1

* ---- transient at 5 ps, T/45 at 4.5 GHz
* Start the swing reference at -0.46 V and the band DAC's filtered gate 2.2 V under its
* settled level, so that the 2 ns VREG ramp lifts both through their cmim to where they settle.
.option method=trap klu
.ic v(xring.xsw.vref)=-0.46 v(xdac.pg)={pg_off} v(xv2i.vtf)={vtf}
.tran 5p {tstop} 0 5p uic
.csparam tstop_v={tstop}
.save v(ph0_p) v(ph0_n) v(divclk) v(vddd)

.control
* ---- run until 33 divider cycles can be judged
* Pause every 30 ns from 150 ns and count DIVCLK edges, so that a slow corner runs longer and
* a fast one no longer than it needs. Skip 20 ns of start-up and two divider cycles. The search
* past the last edge fails by design, and benches/measure allows that measure (te) alone to fail.
let tcheck = 150e-9
stop when time > $&tcheck
run
let measured = 1
let edges = vector(40)*0
let enough = 0
while enough = 0
  let count = 0
  let tw = 20e-9
  let skip = 0
  while count < 35
    let te = -1
    meas tran te when v(divclk)=0.6 rise=1 td=$&tw
    if te < 0
      break
    end
    if skip < 2
      let skip = skip + 1
    else
      let edges[count] = te
      let count = count + 1
    end
    let tw = te + 0.1e-9
  end
  if count >= 35 | tcheck >= tstop_v - 1e-9
    let enough = 1
  else
    delete all
    let tcheck = tcheck + 30e-9
    stop when time > $&tcheck
    resume
  end
end
* judge no cycle whose 27th ring edge may lie past the data
let cycles = count - 2
if cycles < 32
  let measured = 0
end

* ---- VCO count of each whole cycle
* The 26th rising ph0 edge after a DIVCLK edge must come before the next one, the 27th after it.
if measured
  let errors = 0
  let i = 0
  while i < cycles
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
    let i = i + 1
  end
end

* ---- ring frequency over 200 periods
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
  let search_count_errors = errors
  let search_cycles = cycles
  let search_fring_ghz = 200e-9/(tb - ta)
  print search_count_errors search_cycles search_fring_ghz
end
print measured
.endc
