* counters_start bench
* ------------------------------------------------------------------------------------------
* counters_start: the counters' state that run B starts from
* ------------------------------------------------------------------------------------------

* prescaler levels and bias node from loop_start, C from the presets, set by benches/measure

.param pckp=3.3 pckn=3.0 vib=0.8
.param c5=0 c4=1.2 c3=1.2 c2=0 c1=1.2 c0=0

* power-up
* every source rises together from zero: ngspice finds no operating point for the counters with
* their clock held at VDDA levels (gmin and source stepping fail at one polarity of it)
Vdda vdda 0 PWL(0 0 0.1n 0 1.1n {vdd})
Vddd vddd 0 PWL(0 0 0.1n 0 1.1n {vddd})
Vpp pck_p 0 PWL(0 0 0.1n 0 1.1n {pckp})
Vpn pck_n 0 PWL(0 0 0.1n 0 1.1n {pckn})
Vib ib 0 PWL(0 0 0.1n 0 1.1n {vib})

* code ports
* kit buffers, as the logic's bridges drive them
Vk5 k5 0 PWL(0 0 0.1n 0 1.1n {c5})
Vk4 k4 0 PWL(0 0 0.1n 0 1.1n {c4})
Vk3 k3 0 PWL(0 0 0.1n 0 1.1n {c3})
Vk2 k2 0 PWL(0 0 0.1n 0 1.1n {c2})
Vk1 k1 0 PWL(0 0 0.1n 0 1.1n {c1})
Vk0 k0 0 PWL(0 0 0.1n 0 1.1n {c0})
xb5 c5 k5 vddd 0 sg13g2_buf_1
xb4 c4 k4 vddd 0 sg13g2_buf_1
xb3 c3 k3 vddd 0 sg13g2_buf_1
xb2 c2 k2 vddd 0 sg13g2_buf_1
xb1 c1 k1 vddd 0 sg13g2_buf_1
xb0 c0 k0 vddd 0 sg13g2_buf_1

* P held at 0, as the configured start
xbp2 p2 0 vddd 0 sg13g2_buf_1
xbp1 p1 0 vddd 0 sg13g2_buf_1
xbp0 p0 0 vddd 0 sg13g2_buf_1

xcnt vdda vddd 0 pck_p pck_n c5 c4 c3 c2 c1 c0 p2 p1 p0 ib mc tc ps2 ps1 ps0 counters
xctcw tc 0 cparasitic c=10f
xcmcw mc 0 cparasitic c=10f
xcps2 ps2 0 cparasitic c=10f
xcps1 ps1 0 cparasitic c=10f
xcps0 ps0 0 cparasitic c=10f

* the last 50 ps only
.option method=trap
.tran 5p 4n 3.95n 5p
.control
set filetype=binary
* the transient fallback off: the point at zero supplies needs none
optran 1 1 1 0 0 0
run
write counters_start.raw
.endc
