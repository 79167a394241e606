* phmux_t2g0: the phase multiplexer alone at 2.0 GHz (stand-in ring): per-P edge delays, timing
* margins and current of each part; the circuit and measurements are in phmux_timing_body.sp
.param fsel=2.0
.include benches/phmux_timing_body.sp
