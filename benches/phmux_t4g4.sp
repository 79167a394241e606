* phmux_t4g4: the phase multiplexer alone at 4.4 GHz (stand-in ring): per-P edge delays, timing
* margins and current of each part; the circuit and measurements are in phmux_timing_body.sp
.param fsel=4.4
.include benches/phmux_timing_body.sp
