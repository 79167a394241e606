* phmux_t3g2: the phase multiplexer alone at 3.2 GHz (stand-in ring): per-P edge delays, timing
* margins and current of each part; the circuit and measurements are in phmux_timing_body.sp
.param fsel=3.2
.include benches/phmux_timing_body.sp
