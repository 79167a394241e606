* phmux_t4g4
* ------------------------------------------------------------------------------------------
* phmux_t4g4: multiplexer timing alone at 4.4 GHz
* ------------------------------------------------------------------------------------------
.param fsel=4.4
.include benches/phmux_timing_body.sp
