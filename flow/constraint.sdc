# skew_detector timing, on the rising edge of phi1

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# phi1 reaches clk from the trim core over a wire of its own. Its delay is taken
# as zero at the source, and up to 50 ps of it is covered by the uncertainty.
set_clock_latency -source 0.0 [get_clocks clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# 5% on-chip variation at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
# three small gates of a unit in dtbg and the wire to them
set_load 0.01 [all_outputs]

# Input window after clk (phi1 rising).
# Earliest: channel 0's comparator fires at least 646.5 ps after channel 0's
# sampling edge (smallest sample-to-fire time of the hd3 bench, ff at -40 C, CI
# run of commit cd8058b). phi1 rises after phi0 falls by the non-overlap gap,
# measured at 143.3 ps (ff, -40 C) and 203.5 ps (tt), and assumed at most 300 ps.
# So no sign changes earlier than 646.5 - 300 = 346.5 ps after clk.
# Latest: a decision comes at most 2 ns after its sampling edge at the slowest
# point. Channel 1 samples on phi1's fall, 5 ns after channel 0, so sign1 can
# change up to 7 ns after clk.
set earliest 0.3465
set latest_channel0 2.0
set latest_channel1 7.0

set_input_delay -clock clk -min $earliest [get_ports sign0]
set_input_delay -clock clk -max $latest_channel0 [get_ports sign0]
set_input_delay -clock clk -min $earliest [get_ports sign1]
set_input_delay -clock clk -max $latest_channel1 [get_ports sign1]

# enable and gear are quasi-static settings. They get channel 0's window for
# setup, and no hold check, because a setting that reaches some registers one
# clock before the others disturbs the loop for that clock only.
set setting_ports [get_ports {enable gear}]
set_input_delay -clock clk -min $earliest $setting_ports
set_input_delay -clock clk -max $latest_channel0 $setting_ports
set_false_path -hold -from $setting_ports

# rst_n is asserted at any time and released by logic on phi1 outside the
# block, so its release gets channel 0's window.
set_input_delay -clock clk -min $earliest [get_ports rst_n]
set_input_delay -clock clk -max $latest_channel0 [get_ports rst_n]

# Output budget: the word must reach the unit switches 4 ns after clk. It takes
# full effect at channel 1's sample one period later, not at the sample 1 ns
# after its arrival (the datasheet, section Detector logic). The required time
# counts back from the next clk edge, so the delay is 10 - 4 = 6 ns. A change
# right after clk is harmless.
set word_settled 4.0
set_output_delay -clock clk -max [expr {$period - $word_settled}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
