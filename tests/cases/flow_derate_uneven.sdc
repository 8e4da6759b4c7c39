set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9800
set_timing_derate -late 1.0500
set_timing_derate -late -cell_delay 1.1000 [get_cells {band_rate[0]$_DFFE_PN0P_}]
