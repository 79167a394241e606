* ------------------------------------------------------------------------------------------
* blocks_lpf: loop filter values at the corner
* ------------------------------------------------------------------------------------------
* The filter's admittance at vctrl from an AC bench current. At 200 MHz C1 is a short against
* R1, so Re(Y) = 1/R1 and Im(Y) = w*C2; at 1 kHz Im(Y) = w*(C1 + C2). rdc (10 Gohm, bench)
* only gives vctrl a DC path. The filter's load is the pump, a current source.

iin  0 vctrl dc 0 ac 1
rdc  vctrl 0 10g
xlpf vctrl 0 lpf

.ac dec 20 100 1g
.control
run
let yr = real(1/v(vctrl))
let yi = imag(1/v(vctrl))
meas ac ylo_i find yi at=1k
meas ac yhi_r find yr at=200meg
meas ac yhi_i find yi at=200meg
let lpf_r1 = 1/yhi_r
let lpf_c2 = yhi_i/(2*pi*200e6)
let lpf_c1 = ylo_i/(2*pi*1e3) - lpf_c2
print lpf_r1 lpf_c1 lpf_c2

* reference frequency of the project
let f_ref = 125e6
print f_ref
.endc
