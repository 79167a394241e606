* ------------------------------------------------------------------------------------------
* blocks_ring: ring impulse sensitivity, node and line noise, sensitivities
* ------------------------------------------------------------------------------------------
* The ring at 3.2 GHz, loaded by phmux's twelve phase buffers as in benches/tuning.sp. VREG
* comes from a bench source through 1 ohm and itune from a bench current source through 200 k
* (stand-ins of the regulator and of the band DAC with the V-to-I, named so): the sensitivities
* below hold itune while VREG moves. rit is noiseless: the band DAC's and the V-to-I's noise
* are their own sources in the model.

vvdda vdda 0 {vdd}
vreg  vreg_s 0 2.2
rvreg vreg_s vreg 1
vit   vit_s 0 2.2 ac 1
iit   vit_s itune dc 400u
rit   vit_s itune 200k noisy=0
xring vreg 0 itune ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ring
xcwit itune 0 cparasitic c=10f

* ring to phmux route
xw0p ph0_p 0 cparasitic c=5f
xw0n ph0_n 0 cparasitic c=5f
xw1p ph1_p 0 cparasitic c=5f
xw1n ph1_n 0 cparasitic c=5f
xw2p ph2_p 0 cparasitic c=5f
xw2n ph2_n 0 cparasitic c=5f
xw3p ph3_p 0 cparasitic c=5f
xw3n ph3_n 0 cparasitic c=5f

* ------------------------------------------------------------------------------------------
* load: phmux's phase buffers and their bias
* ------------------------------------------------------------------------------------------
* The phmux reference node is named phmux, which also lets the bench find blocks/phmux.sp.
iib  vdda phmux 20u
xpmb vdda 0 phmux vtb vtbl vcas phmux_bias
xbm0 vdda 0 ph0_p ph0_n vtb vcas m0_p m0_n phmux_phbuf
xbm4 vdda 0 ph0_n ph0_p vtb vcas m4_p m4_n phmux_phbuf
xbm1 vdda 0 ph1_p ph1_n vtb vcas m1_p m1_n phmux_phbuf
xbm5 vdda 0 ph1_n ph1_p vtb vcas m5_p m5_n phmux_phbuf
xbm2 vdda 0 ph2_p ph2_n vtb vcas m2_p m2_n phmux_phbuf
xbm6 vdda 0 ph2_n ph2_p vtb vcas m6_p m6_n phmux_phbuf
xbm3 vdda 0 ph3_p ph3_n vtb vcas m3_p m3_n phmux_phbuf
xbm7 vdda 0 ph3_n ph3_p vtb vcas m7_p m7_n phmux_phbuf
xba0 vdda 0 ph0_p ph0_n vtb vcas a0_p a0_n phmux_phbuf
xba1 vdda 0 ph1_p ph1_n vtb vcas a1_p a1_n phmux_phbuf
xba2 vdda 0 ph2_p ph2_n vtb vcas a2_p a2_n phmux_phbuf
xba3 vdda 0 ph3_p ph3_n vtb vcas a3_p a3_n phmux_phbuf
xwm0p m0_p 0 cparasitic c=10f
xwm0n m0_n 0 cparasitic c=10f
xwm1p m1_p 0 cparasitic c=10f
xwm1n m1_n 0 cparasitic c=10f
xwm2p m2_p 0 cparasitic c=10f
xwm2n m2_n 0 cparasitic c=10f
xwm3p m3_p 0 cparasitic c=10f
xwm3n m3_n 0 cparasitic c=10f
xwm4p m4_p 0 cparasitic c=10f
xwm4n m4_n 0 cparasitic c=10f
xwm5p m5_p 0 cparasitic c=10f
xwm5n m5_n 0 cparasitic c=10f
xwm6p m6_p 0 cparasitic c=10f
xwm6n m6_n 0 cparasitic c=10f
xwm7p m7_p 0 cparasitic c=10f
xwm7n m7_n 0 cparasitic c=10f
xwa0p a0_p 0 cparasitic c=10f
xwa0n a0_n 0 cparasitic c=10f
xwa1p a1_p 0 cparasitic c=10f
xwa1n a1_n 0 cparasitic c=10f
xwa2p a2_p 0 cparasitic c=10f
xwa2n a2_n 0 cparasitic c=10f
xwa3p a3_p 0 cparasitic c=10f
xwa3n a3_n 0 cparasitic c=10f

* ------------------------------------------------------------------------------------------
* instruments on the kicked node ph0_p
* ------------------------------------------------------------------------------------------
* ikick: the charge kicks, set by the control section
* rhold, vhold: a hold on every output, 1e15 ohm in the transients. The noise run sets 1 mohm,
* so that each vhold fixes its output at a bias point of the cycle and shorts it for AC: no
* loop gain remains, and hsense reads ph0_p's short-circuit noise current (1 V/A). Keep the
* holds noiseless (noisy=0): 1 mohm would otherwise add 4kT/R, far above the node's noise.
ikick   0      ph0_p  pwl(0 0 1n 0)
rhold0p ph0_p  hold0p 1e15 noisy=0
rhold0n ph0_n  hold0n 1e15 noisy=0
rhold1p ph1_p  hold1p 1e15 noisy=0
rhold1n ph1_n  hold1n 1e15 noisy=0
rhold2p ph2_p  hold2p 1e15 noisy=0
rhold2n ph2_n  hold2n 1e15 noisy=0
rhold3p ph3_p  hold3p 1e15 noisy=0
rhold3n ph3_n  hold3n 1e15 noisy=0
vhold0p hold0p 0      2.0
vhold0n hold0n 0      2.0
vhold1p hold1p 0      2.0
vhold1n hold1n 0      2.0
vhold2p hold2p 0      2.0
vhold2n hold2n 0      2.0
vhold3p hold3p 0      2.0
vhold3n hold3n 0      2.0
hsense  nsense 0      vhold0p 1
rsense  nsense 0      1k

* shared lines: the swing loop's vbp, inside the ring, and itune
* ilines: a DC current into vbp for its frequency sensitivity, 0 elsewhere
* rholdv, rholdi: holds as on the outputs, so that the node noise runs keep the shared lines'
* noise out of the node's; the lines' own noise is a separate run and reaches the model as a
* frequency modulation through the measured sensitivities.
ilines  0          xring.vbp 0
rholdv  xring.vbp  holdv     1e15 noisy=0
rholdi  itune      holdi     1e15 noisy=0
vholdv  holdv      0         0.45
vholdi  holdi      0         1.0

* ring outputs near their DC level
.nodeset v(ph0_p)=2.0 v(ph0_n)=2.0 v(ph1_p)=2.0 v(ph1_n)=2.0 v(ph2_p)=2.0 v(ph2_n)=2.0
+ v(ph3_p)=2.0 v(ph3_n)=2.0

.option method=trap
.control
set noaskquit

* ------------------------------------------------------------------------------------------
* 1) probe at 400 uA, then the current for 3.2 GHz
* ------------------------------------------------------------------------------------------
* 7.1 MHz/uA: the ring's gain near 3.2 GHz at tt (231 and 400 uA give 2.0 and 3.2 GHz)
let fprobe = 0
let itarget = 0
let ta = -1
let tb = -1
tran 6.25p 8.5n 0 6.25p
let d0 = v(ph0_p) - v(ph0_n)
meas tran ta when d0=0 td=5n rise=1
meas tran tb when d0=0 td=5n rise=9
if ta < 0 | tb < 0
  echo "Error: blocks_ring: the probe run gave no 9 rising edges"
  quit 1
end
let const.fprobe = 8/(tb - ta)
let const.itarget = 400e-6 + (3.2e9 - const.fprobe)/7.1e12
destroy
setplot const
alter iit dc = $&itarget

* ------------------------------------------------------------------------------------------
* 2) impulse sensitivity: an unkicked run, then one transient with twenty kicks
* ------------------------------------------------------------------------------------------
* Kick k lands k/20 of a period after edge 5k + 16 and is read at edge 5k + 21, five cycles
* on, against the same edges of the unkicked run. Each kick is 50 uA for 9 ps (0.45 fC).
* Vectors that outlive a run live in the const plot and are written through const.
setplot const
let nkick = 20
let cycles = 5
let first = 16
let amp = 50e-6
let qkick = amp*9e-12
let tmax = 1/(3.2e9*100)
let tstop = 4e-9 + (first + cycles*nkick + 4)/3.2e9
let eref = vector(nkick + 1)
let dref = vector(nkick)
let dkick = vector(nkick)
let vref = vector(nkick)
let vkick = vector(nkick)
let kicks = vector(8*nkick + 4)*0
let period = 0
let swing = 0
let nbias = nkick
let held = vector(8*nbias)
let lines = vector(2*nbias)

tran $&tmax $&tstop 0 $&tmax
let d0 = v(ph0_p) - v(ph0_n)
let k = 0
while k <= const.nkick
  let n = const.first + const.cycles*k
  let ek = -1
  meas tran ek when d0=0 rise=$&n td=4n
  if ek < 0
    echo "Error: blocks_ring: the unkicked run gave no edge $&n"
    quit 1
  end
  let const.eref[k] = ek
  if k < const.nkick
    let n2 = n + const.cycles
    let dk = -1
    meas tran dk trig d0 val=0 rise=$&n td=4n targ d0 val=0 rise=$&n2 td=4n
    let const.dref[k] = dk
  end
  let k = k + 1
end
let ta = -1
let tb = -1
meas tran ta when d0=0 rise=1 td=4n
let span = const.first + const.cycles*const.nkick
meas tran tb when d0=0 rise=$&span td=4n
if ta < 0 | tb < 0
  echo "Error: blocks_ring: the unkicked run gave no period"
  quit 1
end
let const.period = (tb - ta)/(span - 1)
meas tran vhi max v(ph0_p) from=$&ta to=$&tb
meas tran vlo min v(ph0_p) from=$&ta to=$&tb
let const.swing = vhi - vlo

* the eight outputs at twenty instants of one cycle, bias points of the noise run: the kicks'
* centres, k/20 of a period after a rising edge, so that point k's noise meets isf[k]
let k = 0
while k < const.nbias
  let tk = const.eref[0] + k/const.nbias*const.period
  let vv = -1
  let vi = -1
  meas tran vv find v(xring.vbp) at=$&tk
  meas tran vi find v(itune) at=$&tk
  if vv < 0 | vi < 0
    echo "Error: blocks_ring: no shared line voltage at bias point $&k"
    quit 1
  end
  let const.lines[2*k] = vv
  let const.lines[2*k + 1] = vi
  let m = 0
  foreach node ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n
    let vk = -1
    meas tran vk find v($node) at=$&tk
    if vk < 0
      echo "Error: blocks_ring: no voltage of $node at bias point $&k"
      quit 1
    end
    let const.held[8*k + m] = vk
    let m = m + 1
  end
  let k = k + 1
end

* the kick times, and the node voltage of the unkicked run at the end of each kick
let k = 0
while k < const.nkick
  let tk = const.eref[k] + k/const.nkick*const.period - 6e-12
  let const.kicks[8*k + 2] = tk
  let const.kicks[8*k + 4] = tk + 3e-12
  let const.kicks[8*k + 5] = const.amp
  let const.kicks[8*k + 6] = tk + 9e-12
  let const.kicks[8*k + 7] = const.amp
  let const.kicks[8*k + 8] = tk + 12e-12
  let tend = tk + 12e-12
  let vk = -1
  meas tran vk find v(ph0_p) at=$&tend
  let const.vref[k] = vk
  let k = k + 1
end
let const.kicks[8*const.nkick + 2] = const.tstop
destroy
setplot const

alter @ikick[pwl] = kicks
tran $&tmax $&tstop 0 $&tmax
let d0 = v(ph0_p) - v(ph0_n)
let k = 0
while k < const.nkick
  let n = const.first + const.cycles*k
  let n2 = n + const.cycles
  let dk = -1
  meas tran dk trig d0 val=0 rise=$&n td=4n targ d0 val=0 rise=$&n2 td=4n
  if dk < 0
    echo "Error: blocks_ring: the kicked run gave no edge $&n2"
    quit 1
  end
  let const.dkick[k] = dk
  if k < const.nkick
    let tend = const.kicks[8*k + 8]
    let vk = -1
    meas tran vk find v(ph0_p) at=$&tend
    let const.vkick[k] = vk
  end
  let k = k + 1
end
destroy
setplot const
let zero = vector(4)*0
let zero[2] = 1e-9
alter @ikick[pwl] = zero

* Gamma = dphi*qmax/q with dphi = -2 pi dt/T (a late edge is a phase lag); qmax is the node's
* capacitance, from the voltage step at each kick's end, times its single-ended swing.
* Each kick's shift is the time from the edge before it to the edge five cycles on, less the
* same time in the unkicked run: a short interval, which meas reports to full precision.
let shift = dkick - dref
let cnode = qkick/mean(vkick - vref)
let qmax = cnode*swing
let isf = -2*pi*shift/period*qmax/qkick

* ------------------------------------------------------------------------------------------
* ------------------------------------------------------------------------------------------
* 3) supply sensitivity at 3.2 GHz, itune held: VREG 2.15 and 2.25 V
* ------------------------------------------------------------------------------------------
compose vlist values 2.15 2.25
let fv = vector(2)
let j = 0
while j < 2
  let vv = vlist[j]
  alter vreg dc = $&vv
  tran 6.25p 8.5n 0 6.25p
  let d0 = v(ph0_p) - v(ph0_n)
  let ta = -1
  let tb = -1
  meas tran ta when d0=0 td=5n rise=1
  meas tran tb when d0=0 td=5n rise=9
  if ta < 0 | tb < 0
    echo "Error: blocks_ring: the supply run at $&vv V gave no 9 rising edges"
    quit 1
  end
  let const.fv[const.j] = 8/(tb - ta)
  destroy
  setplot const
  let j = j + 1
end
alter vreg dc = 2.2
let kvreg = (fv[1] - fv[0])/0.1

* ------------------------------------------------------------------------------------------
* 3b) shared lines' sensitivities at 3.2 GHz: vbp moved by ilines, itune by iit
* ------------------------------------------------------------------------------------------
* The frequency against each line's mean voltage over the same eight cycles. vbp moves with
* itune held, its swing loop countering the current; itune moves with the swing loop free, as
* vbp follows it in the running ring.
let fl = vector(4)
let vl = vector(4)
let steps = vector(4)
let steps[0] = -1e-6
let steps[1] = 1e-6
let steps[2] = itarget - 10e-6
let steps[3] = itarget + 10e-6
let j = 0
while j < 4
  let sj = steps[j]
  if j < 2
    alter ilines dc = $&sj
  else
    alter ilines dc = 0
    alter iit dc = $&sj
  end
  tran 6.25p 8.5n 0 6.25p
  let d0 = v(ph0_p) - v(ph0_n)
  let ta = -1
  let tb = -1
  meas tran ta when d0=0 td=5n rise=1
  meas tran tb when d0=0 td=5n rise=9
  if ta < 0 | tb < 0
    echo "Error: blocks_ring: the shared line run $&j gave no 9 rising edges"
    quit 1
  end
  let vm = -1
  if const.j < 2
    meas tran vm avg v(xring.vbp) from=$&ta to=$&tb
  else
    meas tran vm avg v(itune) from=$&ta to=$&tb
  end
  if vm < 0
    echo "Error: blocks_ring: the shared line run $&j gave no mean line voltage"
    quit 1
  end
  let const.fl[const.j] = 8/(tb - ta)
  let const.vl[const.j] = vm
  destroy
  setplot const
  let j = j + 1
end
alter iit dc = $&itarget
let kvbp = (fl[1] - fl[0])/(vl[1] - vl[0])
let kitune = (fl[3] - fl[2])/(vl[3] - vl[2])
let dvbp = vl[1] - vl[0]
let dvit = vl[3] - vl[2]
echo "shared lines: vbp moved $&dvbp V, itune $&dvit V"

* ------------------------------------------------------------------------------------------
* 4) node noise at the twenty bias points of the ISF
* ------------------------------------------------------------------------------------------
* Each run holds all eight outputs and both shared lines at their voltages of one instant, so
* that stage 0's pair passes from balanced to fully switched over the twenty runs. Each point's
* density goes to the model beside isf[k]: the noise is cyclostationary, and the model weighs
* each point's noise by the ISF at the same point (effective ISF).
foreach node 0p 0n 1p 1n 2p 2n 3p 3n
  alter rhold$node resistance = 1e-3
end
alter rholdv resistance = 1e-3
alter rholdi resistance = 1e-3
let inoise = vector(21)*0
let dens = vector(21*nbias)
let k = 0
while k < nbias
  let m = 0
  foreach node 0p 0n 1p 1n 2p 2n 3p 3n
    let vk = const.held[8*k + m]
    alter vhold$node dc = $&vk
    let m = m + 1
  end
  let vk = const.lines[2*k]
  alter vholdv dc = $&vk
  let vk = const.lines[2*k + 1]
  alter vholdi dc = $&vk
  noise v(nsense) vit dec 4 1k 100meg
  let npoints = length(noise1.onoise_spectrum)
  if npoints <> 21
    echo "Error: blocks_ring: the noise run at bias point $&k gave $&npoints points, not 21"
    quit 1
  end
  let const.inoise = const.inoise + noise1.onoise_spectrum*noise1.onoise_spectrum/const.nbias
  let m = 0
  while m < 21
    let const.dens[21*const.k + m] = noise1.onoise_spectrum[m]*noise1.onoise_spectrum[m]
    let m = m + 1
  end
  let nk = noise1.onoise_spectrum[0]*noise1.onoise_spectrum[0]
  let wk = noise1.onoise_spectrum[16]*noise1.onoise_spectrum[16]
  echo "bias point $&k: $&nk A^2/Hz at 1 kHz, $&wk A^2/Hz at 10 MHz"
  destroy all
  setplot const
  let k = k + 1
end

* white floor: the mean table's least value, and each point's density at that frequency
* Take the least value, not the top one: even with every output held the table rises again
* toward 100 MHz. A point's flicker is its density at 1 kHz less its white floor.
let white = vecmin(inoise)
let iwhite = 0
let m = 0
while m < 21
  if inoise[m] = white
    let iwhite = m
  end
  let m = m + 1
end
let pwhite = vector(nbias)
let pflicker = vector(nbias)
let k = 0
while k < nbias
  let pwhite[k] = dens[21*k + iwhite]
  let pflicker[k] = dens[21*k] - dens[21*k + iwhite]
  let k = k + 1
end

* ------------------------------------------------------------------------------------------
* 5) shared lines' own noise, at bias point 0
* ------------------------------------------------------------------------------------------
* The outputs held; vbp free with itune held, then itune free. vbp's own run holds itune so
* that itune's noise, which moves vbp too, counts once, through itune's sensitivity.
let k = 0
let m = 0
foreach node 0p 0n 1p 1n 2p 2n 3p 3n
  let vk = const.held[m]
  alter vhold$node dc = $&vk
  let m = m + 1
end
let vk = const.lines[0]
alter vholdv dc = $&vk
let vk = const.lines[1]
alter vholdi dc = $&vk
let nvbp = vector(21)
let nitune = vector(21)
alter rholdv resistance = 1e15
noise v(xring.vbp) vit dec 4 1k 100meg
if length(noise1.onoise_spectrum) <> 21
  echo "Error: blocks_ring: the vbp noise run did not give 21 points"
  quit 1
end
let const.nvbp = noise1.onoise_spectrum*noise1.onoise_spectrum
destroy all
setplot const
alter rholdi resistance = 1e15
noise v(itune) vit dec 4 1k 100meg
if length(noise1.onoise_spectrum) <> 21
  echo "Error: blocks_ring: the itune noise run did not give 21 points"
  quit 1
end
let const.nitune = noise1.onoise_spectrum*noise1.onoise_spectrum
destroy all
setplot const

* ------------------------------------------------------------------------------------------
* keys
* ------------------------------------------------------------------------------------------
let fring = 1/period
echo "ring_qmax = $&qmax"
echo "ring_nodes = 8"
echo "ring_supply_sens = $&kvreg"
echo "ring_vbp_sens = $&kvbp"
echo "ring_itune_sens = $&kitune"
echo "ring_noise_white = $&white"
let k = 0
while k < 21
  let nk = inoise[k]
  if k < 10
    echo "ring_noise_flicker_0$&k = $&nk"
  else
    echo "ring_noise_flicker_$&k = $&nk"
  end
  let k = k + 1
end
let k = 0
while k < 21
  let nv = nvbp[k]
  let ni = nitune[k]
  if k < 10
    echo "ring_noise_vbp_0$&k = $&nv"
    echo "ring_noise_itune_0$&k = $&ni"
  else
    echo "ring_noise_vbp_$&k = $&nv"
    echo "ring_noise_itune_$&k = $&ni"
  end
  let k = k + 1
end
let k = 0
while k < nbias
  let wk = pwhite[k]
  let fk = pflicker[k]
  if k < 10
    echo "ring_point_white_0$&k = $&wk"
    echo "ring_point_flicker_0$&k = $&fk"
  else
    echo "ring_point_white_$&k = $&wk"
    echo "ring_point_flicker_$&k = $&fk"
  end
  let k = k + 1
end
let k = 0
while k < nkick
  let gk = isf[k]
  if k < 10
    echo "ring_isf_0$&k = $&gk"
  else
    echo "ring_isf_$&k = $&gk"
  end
  let k = k + 1
end
echo "ring run: $&fring Hz at $&itarget A, node $&cnode F, swing $&swing V"
.endc
