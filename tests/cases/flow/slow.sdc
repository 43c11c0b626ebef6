###############################################################################
# Created by write_sdc
###############################################################################
current_design skew_detector
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_clock_latency -source 0.0000 [get_clocks {clk}]
set_input_delay 0.3465 -clock [get_clocks {clk}] -min -add_delay [get_ports {enable}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
