* phmux_t2g0
* ------------------------------------------------------------------------------------------
* phmux_t2g0: multiplexer timing alone at 2.0 GHz
* ------------------------------------------------------------------------------------------
.param fsel=2.0
.include benches/phmux_timing_body.sp
