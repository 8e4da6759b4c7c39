set_timing_derate -early five
set_timing_derate -late 1.0500
