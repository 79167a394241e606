* phmux_t3g2
* ------------------------------------------------------------------------------------------
* phmux_t3g2: multiplexer timing alone at 3.2 GHz
* ------------------------------------------------------------------------------------------
.param fsel=3.2
.include benches/phmux_timing_body.sp
