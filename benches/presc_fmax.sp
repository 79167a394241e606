* presc_fmax
* ------------------------------------------------------------------------------------------
* presc_fmax: highest clock of the 2/3 prescaler
* ------------------------------------------------------------------------------------------

* ---- supplies
.param fck=4.6e9 tck={1/fck} tr={0.12/fck} mcv=0
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* ---- stimulus
* bias block's ib_presc output
iib vdda ib 20u

* stand-in of phmux's auxiliary buffer of stage 0
* npn13G2 pair, 100 ohm drive
* rppd tail, about 400 uA
vinp inp vdda pulse(-0.9 -0.3 0 {tr} {tr} {tck/2-tr} {tck})
vinn inn vdda pulse(-0.3 -0.9 0 {tr} {tr} {tck/2-tr} {tck})
rinp inp bp 100
rinn inn bn 100
xsd1 ck_n bp esd vss npn13G2 Nx=2
xsd2 ck_p bn esd vss npn13G2 Nx=2
xrsd1 vdda ck_p vss rppd w=1u l=3.6u
xrsd2 vdda ck_n vss rppd w=1u l=3.6u
xrsd esd vss vss rppd w=2u l=41.5u
xwck1 ck_p vss cparasitic c=10f
xwck2 ck_n vss cparasitic c=10f

* mc from a kit buffer
* Raise mc at 2 ns in the divide-by-3 runs so that every run starts from the divide-by-2
* operating point. With mc high the latches' operating point does not converge at the slow corner.
vmcin mcin 0 pwl(0 0 1n 0)
rmc mcin mci 1k
xmcb mc mci vddd vss sg13g2_buf_1

* ---- prescaler and loads
* own VDDA source, read apart from the stand-ins
vda vddad 0 {vdd}
xdut vddad vddd vss ck_p ck_n mc ib pck_p pck_n presc

* pck loads: phmux TC retimer clock, counters' converter
* npn followers, about 200 uA each through rppd
xl1 vdda pck_p lp1 vss npn13G2 Nx=1
xl2 vdda pck_n ln1 vss npn13G2 Nx=1
xrl1 lp1 vss vss rppd w=1u l=47u
xrl2 ln1 vss vss rppd w=1u l=47u
xl3 vdda pck_p lp2 vss npn13G2 Nx=1
xl4 vdda pck_n ln2 vss npn13G2 Nx=1
xrl3 lp2 vss vss rppd w=1u l=47u
xrl4 ln2 vss vss rppd w=1u l=47u
* wire, 10 fF a side
xw1 pck_p vss cparasitic c=10f
xw2 pck_n vss cparasitic c=10f

.options method=trap
* mirror gate guide, operating point only
.ic v(ib)=0.92
.csparam vddv={vdd}
.control
* ---- division from 2 to 8 GHz
* mode 0 by 2, mode 1 by 3
* A point passes when 12 pck periods after 3 ns are all 2T (3T) within 0.05 T. fmax is the
* highest listed frequency up to which every point passes.
foreach mode 0 1
  set ok = 1
  set fmax = 0
  foreach fg 2.0 3.2 3.5 4.0 4.6 5.0 6.0 7.0 8.0
    let f = $fg*1e9
    let t = 1/f
    let trr = 0.12*t
    let pw = t/2 - trr
    alter @vinp[pulse] = [ -0.9 -0.3 0 $&trr $&trr $&pw $&t ]
    alter @vinn[pulse] = [ -0.3 -0.9 0 $&trr $&trr $&pw $&t ]
    if $mode = 1
      alter @vmcin[pwl] = [ 0 0 2n 0 2.1n 1.2 ]
    end
    let ratio = 2 + $mode
    let tstop = 3e-9 + (8 + 14*ratio)*t
    let tstep = t/100
    tran $&tstep $&tstop
    let vd = v(pck_p) - v(pck_n)

    * Set tprev and tnow to -1 before each measure: above fmax the output may stop, the measure
    * fails and keeps its old value. Run with --may-fail tnow,tprev (signoff: may_fail).
    let bad = 0
    let tprev = -1
    meas tran tprev when vd=0 rise=2 td=3n
    if tprev < 0
      let bad = 1
    end
    let k = 2
    while k < 14
      let k = k + 1
      let tnow = -1
      meas tran tnow when vd=0 rise=$&k td=3n
      if tnow < 0
        let bad = 1
      else
        let p = (tnow - tprev)*f
        if abs(p - ratio) > 0.05
          let bad = 1
        end
        let tprev = tnow
      end
    end
    if bad = 0
      if $ok = 1
        set fmax = $fg
      end
    else
      set ok = 0
    end

    * VDDA current at 3.2 GHz, divide by 3
    if $mode = 1
      if $fg = 3.2
        let ta = 3e-9 + 8*t
        meas tran ia avg i(vda) from=$&ta to=$&tstop
        let idd_ma_3p2 = -ia*1e3
        echo idd_vdda_ma = $&idd_ma_3p2
      end
    end
    destroy all
    reset
  end
  if $mode = 0
    echo fmax_div2_ghz = $fmax
  else
    echo fmax_div3_ghz = $fmax
  end
end
.endc
