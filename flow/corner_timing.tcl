read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_TOP)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SIZE
set count 0
set area 0.0
foreach cell [get_cells *] {
  incr count
  set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}
puts "cells $count"
puts "area $area"

# CHECKS
# Dummy clock loads leave their outputs open, and these have no parasitics to annotate.
set open_outputs 0
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  if {[$pin net] eq "NULL"} { incr open_outputs }
}
puts "open outputs $open_outputs"
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing done"
