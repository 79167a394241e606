* ------------------------------------------------------------------------------------------
* blocks_pfd: detector reset pulse and lock windows
* ------------------------------------------------------------------------------------------
* The detector bench of benches/pfd_window.sp (four detectors, both windows, both signs),
* read out in SI units. The reset key is the least UP or DN pulse at zero error, and each
* window is the narrower of its two signs.
.include benches/pfd_window.sp

.meas tran pfd_reset    param='min(pfd_min_up, pfd_min_dn)'
.meas tran pe_window_ps param='1e-12*min(pfd_win0_ref_ps, pfd_win0_div_ps)'
.meas tran pe_window_fb param='1e-12*min(pfd_win1_ref_ps, pfd_win1_div_ps)'
