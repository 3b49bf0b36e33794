# The flow's timing at one corner (openroad -exit, from flow/flow.tcl): the routed block
# (BYTEPOD_ODB), one corner's Liberty only (BYTEPOD_LIBS: a generated clock's latency mixes corners
# in a session that holds two), the SDC with the tree built (BYTEPOD_SDC) and the parasitics
# extracted by the flow (BYTEPOD_SPEF). Prints, as "name = number" (ps and counts):
#   setup_slack_ps, hold_slack_ps   worst slack over every timed endpoint
#   setup_endpoints                 endpoints with a setup check (a block that lost its clocks has few)
#   clocks                          clocks defined
#   antenna_nets                    nets that break the kit's antenna rules (check_antennas)
#   max_slew_violations, max_capacitance_violations, max_fanout_violations
#                                   pins over the Liberty's and the SDC's slew, capacitance and fanout
#                                   limits at this corner (report_check_types lists them in the log)
#   cells                           instances other than fill, tap and end caps
foreach lib $::env(BYTEPOD_LIBS) {
  read_liberty $lib
}
read_db $::env(BYTEPOD_ODB)
set ::clock_tree_built 1
source $::env(BYTEPOD_SDC)
read_spef $::env(BYTEPOD_SPEF)

set physical_only {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST CORE_ANTENNACELL}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch -exact $physical_only [[$inst getMaster] getType]] < 0} {
    incr cells
  }
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set endpoints 0
foreach vertex [sta::endpoints] {
  incr endpoints
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1
set antenna [check_antennas]
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 1
set slew_violations [sta::max_slew_violation_count]
set cap_violations [sta::max_capacitance_violation_count]
set fanout_violations [sta::max_fanout_violation_count]

puts "setup_slack_ps = $setup"
puts "hold_slack_ps = $hold"
puts "setup_endpoints = $endpoints"
puts "clocks = [llength [all_clocks]]"
puts "antenna_nets = $antenna"
puts "cells = $cells"
puts "max_slew_violations = $slew_violations"
puts "max_capacitance_violations = $cap_violations"
puts "max_fanout_violations = $fanout_violations"
