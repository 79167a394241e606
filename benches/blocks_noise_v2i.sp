* ------------------------------------------------------------------------------------------
* blocks_noise_v2i: itune noise of the V-to-I's own devices
* ------------------------------------------------------------------------------------------
* The V-to-I with vctrl at vmid (1.4 V). Its load is the ring's tune input device, a copy of
* the ring's diode xmd, through the ammeter vim; hsense reads vim's current as volts (1 V/A).
* Stand-ins, named so, hold every other source quiet: VREG from a bench source through 1 ohm,
* vctrl and vmid from bench sources, ib (20 uA) and the band DAC's share of itune (300 uA)
* from bench current sources.

vreg  vreg_s 0 2.2 ac 1
rvreg vreg_s vreg 1
vctl  vctrl 0 1.4
vmids vmid 0 1.4
iib   vreg_s ib 20u
xv2i  vreg 0 vctrl vmid ib itune v2i
idac  vreg_s itune 300u
xwit  itune 0 cparasitic c=10f
vim   itune itr 0
xload itr itr 0 0 sg13_hv_nmos w=40u l=1u ng=4
hsense nsense 0 vim 1
rsense nsense 0 1k

* Start ib and the filtered tail line near their working level: from zero, the operating point
* ngspice finds leaves the V-to-I off, with its filter node at 1e13 V.
.nodeset v(ib)=0.9 v(xv2i.vtf)=0.9

.control
noise v(nsense) vreg dec 4 1k 100meg
setplot const
let inoise = noise1.onoise_spectrum*noise1.onoise_spectrum
if length(inoise) <> 21
  echo "Error: blocks_noise_v2i: the noise run did not give 21 points"
  quit 1
end
let k = 0
while k < 21
  let nk = inoise[k]
  if k < 10
    echo "noise_v2i_0$&k = $&nk"
  else
    echo "noise_v2i_$&k = $&nk"
  end
  let k = k + 1
end
.endc
