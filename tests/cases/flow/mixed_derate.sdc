set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_delay -late -clock 1.0500
set_timing_derate -cell_delay -late -data 1.0200
set_timing_derate -cell_check -late 1.1000
set_timing_derate -net_delay -late 1.0500
set_timing_derate -cell_delay -late 1.0300 [get_cells {_2862_}]
