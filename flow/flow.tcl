# The flow bench: the byte's logic (rtl/, top byte_top) through the kit's stock OpenROAD flow
# (make -C $FLOW_HOME, platform asap7, flow/config.mk and flow/byte_top.sdc), then its figures from
# the flow's own reports and a timing run at each corner (flow/sta_corner.tcl).
#
# Run by signoff as a command bench with no corners (tclsh flow/flow.tcl, from the project's root):
# it reads $SIGNOFF_NETLIST as a command bench must (the logic takes no transistor netlist) and works in
# $SIGNOFF_DIR (the flow's WORK_HOME is $SIGNOFF_DIR/orfs, never inside $FLOW_HOME). It prints, as
# "name = number":
#   violations       routing DRC markers (the detailed router's last report) plus antenna nets plus
#                    the routed block's electrical violations (pins over the Liberty's and the SDC's
#                    max slew, max capacitance and max fanout) at the slow and the fast corner
#   setup_slack_ns   worst setup slack over the slow and fast corners
#   hold_slack_ns    worst hold slack over the slow and fast corners
#   drc_markers, antenna_nets, electrical_violations, max_slew_slow, max_cap_slow, max_fanout_slow,
#   max_slew_fast, max_cap_fast, max_fanout_fast, setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns,
#   hold_slack_fast_ns, cells, flow_wall_min, flow_cpu_min   the parts and the run's cost
#   cts_setup_slack_slow_ns, cts_setup_slack_fast_ns, cts_hold_slack_slow_ns, cts_hold_slack_fast_ns
#                    the gate's timing (below)
#
# The gate after the clock tree. The flow runs in two makes: synthesis to the tree with its repair
# (make cts, flow/post_cts.tcl), then global routing to the final GDS. Between them the bench times the
# tree's block (4_cts.odb, the placement's wire estimate, the SDC with propagated clocks) at the slow and
# at the fast corner, each corner's Liberty alone (flow/sta_corner.tcl, stage cts). No later step of this
# flow repairs hold (flow/config.mk), so a hold slack below zero there stops the flow: the bench prints
# the figures it has, from that timing (setup_slack_ns, hold_slack_ns, their corners' parts, cells and the
# run's cost), and a line saying that it stopped at the gate, and exits 0, so that the hold row fails on
# its figure. A stopped run routed nothing and prints no violations figure (nor drc_markers, antenna_nets
# or the electrical counts): the violations row has no figure and fails as a check that cannot run.
#
# A flow that fails, a report that is missing or a line it cannot read ends the bench with a non-zero
# exit and no figure. BYTEPOD_RTL names another folder of the logic's sources (default: rtl/);
# BYTEPOD_FLOW_CORES the threads the flow may take (default: half the machine's cores, 1 to 4; see
# flow_cores).

set ::flow_root [file dirname [file dirname [file normalize [info script]]]]

proc fail {msg} {
  puts stderr "flow: $msg"
  exit 1
}

proc need_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "\$$name is not set (run through signoff)"
  }
  return $::env($name)
}

proc read_text {path} {
  if {![file isfile $path]} {
    fail "missing $path"
  }
  set f [open $path]
  set text [read $f]
  close $f
  return $text
}

# The number on the one line "NAME = NUMBER" of a run's output; none, two or a non-number fails.
proc figure_of {text name what} {
  set found [regexp -all -line -inline "^$name = (\\S+)\\s*$" $text]
  if {[llength $found] != 2} {
    fail "$what: [expr {[llength $found] / 2}] lines '$name = ...' (one expected)"
  }
  set value [lindex $found 1]
  # A number, and a finite one of a sane size (no path gives OpenSTA's infinite slack).
  if {![string is double -strict $value] || [string match -nocase *n* $value]
      || abs($value) >= 1e9} {
    fail "$what: '$name = $value' is not a finite number"
  }
  return $value
}

# Markers in a detailed router's DRC report: one "violation type:" line each; a report with other
# non-blank lines before its first marker is not one this reads.
proc drc_markers {path} {
  set text [read_text $path]
  set n [regexp -all -line {^\s*violation type:} $text]
  if {$n == 0 && [string trim $text] ne ""} {
    fail "$path: no marker read from a report that is not empty"
  }
  return $n
}

# A platform list of the flow's make files (make print-NAME prints "NAME: value"), as a Tcl list of
# existing files.
proc make_list {make_args name} {
  if {[catch {exec make {*}$make_args print-$name 2>@1} out]} {
    fail "make print-$name: $out"
  }
  if {![regexp -line "^$name: (.*)$" $out -> files] || [llength $files] == 0} {
    fail "make print-$name gave no list: $out"
  }
  foreach f $files {
    if {![file isfile $f]} {
      fail "$name names a missing file $f"
    }
  }
  return $files
}

# The flow's threads: BYTEPOD_FLOW_CORES when set (a whole number, 1 or more), else half the machine's
# cores, at least 1 and at most 4. CI runs the flow beside some 25 other bench runs that keep every core
# busy, so the flow's whole CPU time counts against CI's more than its own wall time, and the detailed
# router's CPU grows with its threads (71.7 CPU-minutes at 8 threads against 56.9 at 2 on a smaller
# logic, docs/attempts/flow.md); half the cores keeps its wall time off CI's longest chain.
proc flow_cores {nproc setting} {
  if {$setting ne ""} {
    if {![string is integer -strict $setting] || $setting < 1} {
      fail "BYTEPOD_FLOW_CORES = '$setting' is not a whole number of threads"
    }
    return $setting
  }
  if {![string is integer -strict $nproc] || $nproc < 1} {
    fail "nproc gave '$nproc'"
  }
  return [expr {max(1, min(4, $nproc / 2))}]
}

# The cores this process may run on: nproc without OMP_NUM_THREADS and OMP_THREAD_LIMIT, which signoff
# sets to 1 for its benches' own runs (nproc reads them: the run on 50eb6a3 took 1 thread so).
proc machine_cores {} {
  return [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
}

# The clocks every timing run must find: clk2, clk1, ck2_rx and ck1_rx (flow/byte_top.sdc).
set ::flow_clocks 4

# One corner's timing run (flow/sta_corner.tcl's output) as a dict of its figures, for its stage: cts
# (the gate: slack, endpoints, clocks and cells) or routed (those, the antenna nets and the electrical
# counts). A missing, doubled or garbled line fails; so do a clock count other than four and fewer than
# 100 timed endpoints (a block that lost its clocks or its constraints).
proc corner_timing {text stage what} {
  set names {setup_slack_ps hold_slack_ps setup_endpoints clocks cells}
  if {$stage eq "routed"} {
    lappend names antenna_nets max_slew_violations max_capacitance_violations max_fanout_violations
  } elseif {$stage ne "cts"} {
    fail "$what: no stage '$stage'"
  }
  set sta [dict create]
  foreach name $names {
    dict set sta $name [figure_of $text $name $what]
  }
  if {[dict get $sta clocks] != $::flow_clocks} {
    fail "$what: [dict get $sta clocks] clocks defined ($::flow_clocks expected: clk2, clk1, ck2_rx, ck1_rx)"
  }
  if {[dict get $sta setup_endpoints] < 100} {
    fail "$what: only [dict get $sta setup_endpoints] timed endpoints"
  }
  return $sta
}

# The gate's figures from the tree's timing at each corner (a dict: corner -> name -> value, in ps): a
# dict of stop (1 where hold is below zero at either corner) and lines, its "name = value" lines
# (cts_*_slack_CORNER_ns).
proc gate_of {sta} {
  set lines {}
  set stop 0
  foreach kind {setup hold} {
    foreach corner {slow fast} {
      set ns [expr {[dict get $sta $corner ${kind}_slack_ps] / 1000.0}]
      lappend lines "cts_${kind}_slack_${corner}_ns = [format %.4f $ns]"
      if {$kind eq "hold" && $ns < 0} {
        set stop 1
      }
    }
  }
  return [dict create stop $stop lines $lines]
}

# What a run stopped at the gate prints: the rows' slack from the tree's timing, its corners' parts, the
# cells, the gate's own lines, the run's cost, and the line that says where it stopped. No violations
# figure: nothing was routed.
proc stopped_lines {sta cost} {
  set lines {}
  foreach kind {setup hold} {
    foreach corner {slow fast} {
      lappend lines "${kind}_slack_${corner}_ns = [format %.4f [expr {[dict get $sta $corner ${kind}_slack_ps] / 1000.0}]]"
    }
  }
  lappend lines "cells = [dict get $sta slow cells]"
  set worst {}
  foreach kind {setup hold} {
    set slow [dict get $sta slow ${kind}_slack_ps]
    set fast [dict get $sta fast ${kind}_slack_ps]
    set ns [expr {min($slow, $fast) / 1000.0}]
    lappend lines "${kind}_slack_ns = [format %.4f $ns]"
    if {$kind eq "hold"} {
      set worst "[format %.4f $ns] ns at [expr {$slow <= $fast ? "slow" : "fast"}]"
    }
  }
  lappend lines {*}[dict get [gate_of $sta] lines]
  lappend lines {*}$cost
  lappend lines "flow: stopped at the hold gate after the clock tree (hold $worst; no later step repairs hold): nothing routed, no violations figure"
  return $lines
}

# The run's cost from /usr/bin/time's files (one a make): "flow_wall_min = ..." and "flow_cpu_min = ..."
# (user and system time of make and its children), summed over the files.
proc cost_lines {paths} {
  set wall 0.0
  set cpu 0.0
  foreach path $paths {
    set cost [read_text $path]
    set wall [expr {$wall + [figure_of $cost wall_s "make's time ($path)"]}]
    set cpu [expr {$cpu + [figure_of $cost cpu_s "make's time ($path)"] + [figure_of $cost sys_s "make's time ($path)"]}]
  }
  return [list "flow_wall_min = [format %.1f [expr {$wall / 60.0}]]" "flow_cpu_min = [format %.1f [expr {$cpu / 60.0}]]"]
}

# The figures from the DRC markers and each corner's timing (a dict: corner -> name -> value, in ps):
# "name = value" lines, the worst of the two corners for the rows' own figures.
proc figure_lines {drc sta} {
  set ns {}
  foreach corner {slow fast} {
    foreach kind {setup hold} {
      dict set ns $kind $corner [expr {[dict get $sta $corner ${kind}_slack_ps] / 1000.0}]
    }
  }
  set antenna [dict get $sta slow antenna_nets]
  if {[dict get $sta fast antenna_nets] != $antenna} {
    fail "antenna nets differ between the corners' runs ($antenna, [dict get $sta fast antenna_nets])"
  }
  set lines [list "drc_markers = $drc" "antenna_nets = $antenna"]
  # The electrical checks, each corner's own (a slew the slow corner breaks, the fast may keep).
  set electrical 0
  foreach corner {slow fast} {
    foreach {name key} {max_slew max_slew_violations max_cap max_capacitance_violations
        max_fanout max_fanout_violations} {
      set n [dict get $sta $corner $key]
      if {$n < 0 || $n != int($n)} {
        fail "timing at $corner: '$key = $n' is not a count"
      }
      lappend lines "${name}_${corner} = [expr {int($n)}]"
      incr electrical [expr {int($n)}]
    }
  }
  lappend lines "electrical_violations = $electrical"
  foreach kind {setup hold} {
    foreach corner {slow fast} {
      lappend lines "${kind}_slack_${corner}_ns = [format %.4f [dict get $ns $kind $corner]]"
    }
  }
  lappend lines "cells = [dict get $sta slow cells]"
  lappend lines "violations = [expr {$drc + $antenna + $electrical}]"
  foreach kind {setup hold} {
    set worst [expr {min([dict get $ns $kind slow], [dict get $ns $kind fast])}]
    lappend lines "${kind}_slack_ns = [format %.4f $worst]"
  }
  return $lines
}

proc main {} {
  set root $::flow_root
  set netlist [need_env SIGNOFF_NETLIST]
  read_text $netlist   ;# the logic takes no transistor netlist; reading it shows it was handed over
  set flow_home [need_env FLOW_HOME]
  set work [file join [file normalize [need_env SIGNOFF_DIR]] orfs]
  set rtl [file normalize [expr {[info exists ::env(BYTEPOD_RTL)] ? $::env(BYTEPOD_RTL) : "$root/rtl"}]]
  foreach tool {make openroad yosys nproc env /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
      fail "$tool is not on this machine"
    }
  }
  set cores [flow_cores [machine_cores] [expr {[info exists ::env(BYTEPOD_FLOW_CORES)] ? $::env(BYTEPOD_FLOW_CORES) : ""}]]

  file delete -force $work
  file mkdir $work
  set ::env(TMPDIR) /tmp   ;# abc can hang under a long TMPDIR
  set make_args [list -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
      BYTEPOD_RTL=$rtl NUM_CORES=$cores]
  set results [file join $work results asap7 bytepodslice base]

  # The flow to the tree and its repair, timed with its children's CPU; then the gate.
  run_make $make_args cts [file join $work make_cts]
  set gate_sta [timing_runs $root $work $make_args $cores cts [dict create \
      BYTEPOD_ODB [file join $results 4_cts.odb] BYTEPOD_RC [make_value $make_args SET_RC_TCL]]]
  set gate [gate_of $gate_sta]
  if {[dict get $gate stop]} {
    foreach line [stopped_lines $gate_sta [cost_lines [list [file join $work make_cts.time]]]] {
      puts $line
    }
    return
  }

  # The rest of the flow, global routing to the final GDS.
  run_make $make_args {} [file join $work make_rest]
  foreach line [read_figures $root $work $make_args $cores] {
    puts $line
  }
  foreach line [dict get $gate lines] {
    puts $line
  }
}

# One make of the flow (target: none for the whole flow) into NAME.log, timed into NAME.time.
proc run_make {make_args target name} {
  set rc [catch {exec /usr/bin/time -f "wall_s = %e\ncpu_s = %U\nsys_s = %S" -o $name.time \
      make {*}$make_args {*}$target >& $name.log} out]
  if {$rc} {
    puts stderr [exec tail -n 30 $name.log]
    fail "the flow failed (make $target; log: $name.log)"
  }
}

# A platform variable of the flow's make files (make print-NAME prints "NAME: value"), a file that exists.
proc make_value {make_args name} {
  set files [make_list $make_args $name]
  if {[llength $files] != 1} {
    fail "make print-$name gave [llength $files] files (one expected)"
  }
  return [lindex $files 0]
}

# The timing at each corner alone, on the kit's own slow and fast Liberty (the platform's lists, not the
# ones the design's configuration handed the flow), at a stage (cts or routed) with that stage's inputs
# (a dict of the environment flow/sta_corner.tcl reads): a dict corner -> name -> value.
proc timing_runs {root work make_args cores stage inputs} {
  set corner_libs [dict create slow [make_list $make_args WC_NLDM_LIB_FILES] \
      fast [make_list $make_args BC_NLDM_LIB_FILES]]
  dict for {name value} $inputs {
    set ::env($name) $value
  }
  set ::env(BYTEPOD_STAGE) $stage
  set ::env(BYTEPOD_SDC) [file join $root flow byte_top.sdc]
  set sta [dict create]
  foreach corner {slow fast} {
    set ::env(BYTEPOD_LIBS) [dict get $corner_libs $corner]
    set sta_log [file join $work sta_${stage}_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads $cores -exit \
        [file join $root flow sta_corner.tcl] >& $sta_log} out]} {
      puts stderr [exec tail -n 30 $sta_log]
      fail "the timing run at $corner ($stage) failed (log: $sta_log)"
    }
    dict set sta $corner [corner_timing [read_text $sta_log] $stage "timing at $corner ($stage)"]
  }
  return $sta
}

# The figures of a finished flow in $work: "name = value" lines (see the top of this file).
proc read_figures {root work make_args cores} {
  set cost [cost_lines [list [file join $work make_cts.time] [file join $work make_rest.time]]]
  set results [file join $work results asap7 bytepodslice base]
  set reports [file join $work reports asap7 bytepodslice base]
  foreach f {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $f]]} {
      fail "the flow left no $f"
    }
  }
  set drc [drc_markers [file join $reports 5_route_drc.rpt]]
  set sta [timing_runs $root $work $make_args $cores routed [dict create \
      BYTEPOD_ODB [file join $results 6_final.odb] BYTEPOD_SPEF [file join $results 6_final.spef]]]
  set lines [figure_lines $drc $sta]
  lappend lines {*}$cost
  return $lines
}

# Run as a script (tclsh flow/flow.tcl); sourced, it only defines its procedures (for its tests).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
  main
}
