* tuning_dc control
* ------------------------------------------------------------------------------------------
* tuning_dc: DC sweeps of the tuning circuit, ring held
* ------------------------------------------------------------------------------------------

* benches/measure puts this control on benches/tuning.sp's circuit with the ring by its DC
* stand-in (benches/behav/ring_hold.sp), no phase buffer and ib_phmux into a diode, and a
* .nodeset of every node but the thermal ones from the supply-ramp operating point at the
* sweep's first step. The ramp is no fallback here: ngspice 45 left every source at zero for a
* sweep's later steps once it had solved the first, so a step that Newton and both steppings
* miss stops the run. Every step's filter offsets are checked.

.control
set noaskquit
optran 1 1 1 0 0 0

* ------------------------------------------------ 1) 32 bands x 3 Vctrl
* One sweep of 127 steps, four a band, the code change and then the three Vctrl values. A
* nested sweep would restart each inner sweep from a junction initialisation.
dc vstep 0.375 31.875 0.25
let itn = i(vim)
let vmn = v(vmid)
let vcn = v(vctrl)
let code = (16*v(b8s) + 8*v(b7s) + 4*v(b6s) + 2*v(b5s) + v(b4s))/v(vddd)
let offdac = v(xdac.pg) - v(xdac.pd)
let offv2i = v(xv2i.vtf) - v(ibv)
set filetype=ascii
write tuning_dc1.raw
setplot const
if length(dc1.itn) <> 127
  echo "Error: tuning: the DC sweep stopped before its end"
  quit 1
end
let ilo = vector(32)
let i14 = vector(32)
let ihi = vector(32)
let vmd = vector(32)
let imd = vector(32)
let bad = 0
let c = 0
while c < 32
  let odd = c - 2*floor(c/2)
  let slo = 4*c + 2*odd
  let smd = 4*c + 1
  let shi = 4*c + 2 - 2*odd
  let ilo[c] = dc1.itn[slo]
  let i14[c] = dc1.itn[smd]
  let ihi[c] = dc1.itn[shi]
  let vmd[c] = dc1.vmn[smd]
  if abs(dc1.vcn[slo] - 0.9) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.vcn[smd] - 1.4) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.vcn[shi] - 1.9) > 1e-6
    let bad = bad + 1
  end
  if abs(dc1.code[slo] - c) + abs(dc1.code[smd] - c) + abs(dc1.code[shi] - c) > 1e-6
    let bad = bad + 1
  end
  let c = c + 1
end
if bad > 0
  echo "Error: tuning: $&bad DC points are not at the code or Vctrl they stand for"
  quit 1
end

* itune at vmid: the V-to-I is a line over the window
let c = 0
while c < 32
  let imd[c] = i14[c] + (ihi[c] - ilo[c])*(vmd[c] - 1.4)
  let c = c + 1
end

* ------------------------------------------------ 2) the 31 coarse boundaries at vmid
* One sweep of 123 steps, four a boundary: code 16c + 15, then 16c + 16, each first at the
* code change and then measured (steps 4c and 4c + 2).
alter vmode dc = 1
dc vstep 0.375 30.875 0.25
let itb = i(vim)
let codeb = (256*v(b8s) + 128*v(b7s) + 64*v(b6s) + 32*v(b5s) + 16*v(b4s) + 8*v(b3s) + 4*v(b2s) + 2*v(b1s) + v(b0s))/v(vddd)
let offdac = v(xdac.pg) - v(xdac.pd)
let offv2i = v(xv2i.vtf) - v(ibv)
write tuning_dc2.raw
setplot const
alter vmode dc = 0
if length(dc2.itb) <> 123
  echo "Error: tuning: the boundary sweep stopped before its end"
  quit 1
end
let ib15 = vector(31)
let ib16 = vector(31)
let c = 0
while c < 31
  let ib15[c] = dc2.itb[4*c]
  let ib16[c] = dc2.itb[4*c+2]
  if abs(dc2.codeb[4*c] - 16*c - 15) + abs(dc2.codeb[4*c+2] - 16*c - 16) > 1e-6
    let bad = bad + 1
  end
  let c = c + 1
end
if bad > 0
  echo "Error: tuning: $&bad boundary points are not at the code they stand for"
  quit 1
end

* ------------------------------------------------ 3) filter offsets at every step
* A DC point carries no current in a filter's resistor: refuse an output over 0.1 mV off
let offs = vector(4)
let offs[0] = vecmax(abs(dc1.offdac))
let offs[1] = vecmax(abs(dc1.offv2i))
let offs[2] = vecmax(abs(dc2.offdac))
let offs[3] = vecmax(abs(dc2.offv2i))
let offmax = vecmax(offs)
let offmv = offmax*1e3
echo "dc_offset_max_mv = $&offmv"
if offmax > 1e-4
  echo "Error: tuning: a DC step's slow filter sits $&offmv mV off its input"
  quit 1
end

* ------------------------------------------------ 4) the sweeps' itune
let c = 0
while c < 32
  let a = ilo[c]
  let b = i14[c]
  let h = ihi[c]
  let m = vmd[c]
  let i = imd[c]
  echo "dc_band $&c $&a $&b $&h $&m $&i"
  let c = c + 1
end
let c = 0
while c < 31
  let a = ib15[c]
  let b = ib16[c]
  echo "dc_boundary $&c $&a $&b"
  let c = c + 1
end
.endc
