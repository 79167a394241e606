* lpf_ac: the loop filter's impedance at vctrl, from an AC current (bench instrument) into vctrl.
* Prints R1, C1, C2 as the filter presents them (schematic, kit rppd and cap_cmim at the corner),
* the zero and pole frequencies and the capacitor area. Load: the filter alone (the pump is a
* current source; v2i and vwin hang only gates on vctrl, in top/fracn_top.sp).
*
* Method: Y = 1/Z at 200 MHz, where C1 (13.7 ohm) is a short against R1: Re(Y) = 1/R1,
* Im(Y) = w*C2. At 1 kHz Im(Y) = w*(C1 + C2). rdc (10 GOhm, bench) only gives vctrl a DC path.
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 10g
xlpf vctrl 0 lpf
.ac dec 20 100 1g
.control
run
let yr = real(1/v(vctrl))
let yi = imag(1/v(vctrl))
meas ac ylo_i find yi at=1k
meas ac yhi_r find yr at=200meg
meas ac yhi_i find yi at=200meg
let lpf_r1_kohm = 1e-3/yhi_r
let lpf_c2_pf = 1e12*yhi_i/(2*pi*200e6)
let lpf_ctot_pf = 1e12*ylo_i/(2*pi*1e3)
let lpf_c1_pf = lpf_ctot_pf - lpf_c2_pf
let lpf_fzero_khz = 1e6/(2*pi*lpf_r1_kohm*lpf_c1_pf)
let lpf_fpole_mhz = 1e6*lpf_ctot_pf/(2*pi*lpf_r1_kohm*1e3*lpf_c1_pf*lpf_c2_pf)
let lpf_cap_area_mm2 = 17*49.1*49.1*1e-6
print lpf_r1_kohm lpf_c1_pf lpf_c2_pf lpf_fzero_khz lpf_fpole_mhz lpf_cap_area_mm2
.endc
