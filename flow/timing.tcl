# Timing of the routed skew_detector at one corner, with extracted wires

set corner $::env(CORNER)
set report $::env(TIMING_DIR)/$corner

read_db $::env(ROUTED_ODB)
foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(SDC)
set_cmd_units -time ns
set_propagated_clock [all_clocks]

# extracted wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $report.spef
read_spef $report.spef

# what was applied, read back by the figures script
write_sdc -no_timestamp $report.sdc

# logic cells, without fill, tap and decap
set block [ord::get_db_block]
set cells 0
set area 0.0
set micron [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE" || [string match *decap* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set die [$block getDieArea]

# an unclocked register or an unconstrained port voids the slack below
with_output_to_variable warnings { check_setup -verbose }
set warnings [string trim $warnings]

set out [open $report.rpt w]
puts $out "corner $corner"
foreach library [get_libs *] {
  puts $out "library [get_name $library]"
}
puts $out "cells $cells"
puts $out [format "cell_area_um2 %.1f" $area]
puts $out [format "die_um %.2f %.2f" [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
puts $out "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $out "check_setup_warnings [expr {$warnings eq {} ? 0 : [llength [split $warnings \n]]}]"
close $out

# the worst paths, for the record
puts $warnings
report_units
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
