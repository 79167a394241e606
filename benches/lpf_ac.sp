* lpf_ac
* ------------------------------------------------------------------------------------------
* lpf_ac: loop filter impedance, zero, pole and area
* ------------------------------------------------------------------------------------------

* ---- filter alone
* The pump is a current source, and v2i and vwin hang only gates on vctrl.
* AC current into vctrl
iin 0 vctrl dc 0 ac 1
* 10 Gohm, only a DC path for vctrl
rdc vctrl 0 10g
xlpf vctrl 0 lpf
.ac dec 20 100 1g
.control
run

* ---- R1, C1 and C2 from Y = 1/Z
* At 200 MHz C1 (13.7 ohm) shorts against R1, so Re(Y) = 1/R1 and Im(Y) = w*C2. At 1 kHz
* Im(Y) = w*(C1 + C2).
let yr = real(1/v(vctrl))
let yi = imag(1/v(vctrl))
meas ac ylo_i find yi at=1k
meas ac yhi_r find yr at=200meg
meas ac yhi_i find yi at=200meg
let lpf_r1_kohm = 1e-3/yhi_r
let lpf_c2_pf = 1e12*yhi_i/(2*pi*200e6)
let lpf_ctot_pf = 1e12*ylo_i/(2*pi*1e3)
let lpf_c1_pf = lpf_ctot_pf - lpf_c2_pf

* zero, pole and capacitor area
* 17 cmim squares of 49.1 um
let lpf_fzero_khz = 1e6/(2*pi*lpf_r1_kohm*lpf_c1_pf)
let lpf_fpole_mhz = 1e6*lpf_ctot_pf/(2*pi*lpf_r1_kohm*1e3*lpf_c1_pf*lpf_c2_pf)
let lpf_cap_area_mm2 = 17*49.1*49.1*1e-6
print lpf_r1_kohm lpf_c1_pf lpf_c2_pf lpf_fzero_khz lpf_fpole_mhz lpf_cap_area_mm2
.endc
