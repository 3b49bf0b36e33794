# The flow's timing at one corner (openroad -exit, from flow/flow.tcl), at one stage (BYTEPOD_STAGE):
#   routed  the routed block (BYTEPOD_ODB, 6_final.odb) with the parasitics extracted by the flow
#           (BYTEPOD_SPEF)
#   cts     the gate after the clock tree: the tree's block (BYTEPOD_ODB, 4_cts.odb) on the placement's
#           wire estimate, from the platform's layer resistances and capacitances (BYTEPOD_RC, setRC.tcl)
# each with one corner's Liberty only (BYTEPOD_LIBS: a generated clock's latency mixes corners in a
# session that holds two) and the SDC with the tree built (BYTEPOD_SDC: propagated clocks), read after
# the parasitics so that the port budgets' mean clock arrival is timed on them. Prints, as
# "name = number" (ps and counts):
#   setup_slack_ps, hold_slack_ps   worst slack over every timed endpoint
#   setup_endpoints                 endpoints with a setup check (a block that lost its clocks has few)
#   clocks                          clocks defined (four: flow/byte_top.sdc)
#   cells                           instances other than fill, tap and end caps
# and at the routed stage only (the tree's block has no wires to check):
#   antenna_nets                    nets that break the kit's antenna rules (check_antennas)
#   max_slew_violations, max_capacitance_violations, max_fanout_violations
#                                   pins over the Liberty's and the SDC's slew, capacitance and fanout
#                                   limits at this corner (report_check_types lists them in the log)
# A stage other than these two, or a missing input, ends the run in error (no figure).
proc bytepod_need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta_corner.tcl: \$$name is not set"
  }
  return $::env($name)
}
set stage [bytepod_need BYTEPOD_STAGE]
if {$stage ni {cts routed}} {
  error "sta_corner.tcl: no stage '$stage' (cts or routed)"
}
foreach lib [bytepod_need BYTEPOD_LIBS] {
  read_liberty $lib
}
read_db [bytepod_need BYTEPOD_ODB]
if {$stage eq "routed"} {
  read_spef [bytepod_need BYTEPOD_SPEF]
} else {
  source [bytepod_need BYTEPOD_RC]
  estimate_parasitics -placement
}
set ::clock_tree_built 1
source [bytepod_need BYTEPOD_SDC]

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
puts "setup_slack_ps = $setup"
puts "hold_slack_ps = $hold"
puts "setup_endpoints = $endpoints"
puts "clocks = [llength [all_clocks]]"
puts "cells = $cells"
if {$stage eq "routed"} {
  set antenna [check_antennas]
  report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 1
  puts "antenna_nets = $antenna"
  puts "max_slew_violations = [sta::max_slew_violation_count]"
  puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
  puts "max_fanout_violations = [sta::max_fanout_violation_count]"
}
