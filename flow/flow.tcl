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
# A flow that fails, a report that is missing or a line it cannot read ends the bench with a non-zero
# exit and no figure. BYTEPOD_RTL names another folder of the logic's sources (default: rtl/);
# BYTEPOD_FLOW_CORES the threads the flow may take (default 2: CI runs it beside some 30 other bench runs
# on 8 cores, where its CPU time counts more than its wall time; 4 at most).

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
  set cores [expr {[info exists ::env(BYTEPOD_FLOW_CORES)] ? $::env(BYTEPOD_FLOW_CORES) : 2}]
  foreach tool {make openroad yosys /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
      fail "$tool is not on this machine"
    }
  }

  file delete -force $work
  file mkdir $work
  set ::env(TMPDIR) /tmp   ;# abc can hang under a long TMPDIR
  set make_args [list -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
      BYTEPOD_RTL=$rtl NUM_CORES=$cores]

  # The flow, from synthesis to the final GDS, timed with its children's CPU.
  set log [file join $work make.log]
  set timing [file join $work make.time]
  set rc [catch {exec /usr/bin/time -f "wall_s = %e\ncpu_s = %U\nsys_s = %S" -o $timing \
      make {*}$make_args >& $log} out]
  if {$rc} {
    puts stderr [exec tail -n 30 $log]
    fail "the flow failed (log: $log)"
  }
  foreach line [read_figures $root $work $make_args $cores] {
    puts $line
  }
}

# The figures of a finished flow in $work: "name = value" lines (see the top of this file).
proc read_figures {root work make_args cores} {
  set cost [read_text [file join $work make.time]]
  set wall_min [expr {[figure_of $cost wall_s "make's time"] / 60.0}]
  set cpu_min [expr {([figure_of $cost cpu_s "make's time"] + [figure_of $cost sys_s "make's time"]) / 60.0}]

  set results [file join $work results asap7 bytepodslice base]
  set reports [file join $work reports asap7 bytepodslice base]
  foreach f {6_final.odb 6_final.spef 6_final.gds} {
    if {![file isfile [file join $results $f]]} {
      fail "the flow left no $f"
    }
  }
  set drc [drc_markers [file join $reports 5_route_drc.rpt]]

  # Timing at each corner alone, on the kit's own slow and fast Liberty (the platform's lists, not the
  # ones the design's configuration handed the flow).
  set corner_libs [dict create slow [make_list $make_args WC_NLDM_LIB_FILES] \
      fast [make_list $make_args BC_NLDM_LIB_FILES]]
  set ::env(BYTEPOD_ODB) [file join $results 6_final.odb]
  set ::env(BYTEPOD_SPEF) [file join $results 6_final.spef]
  set ::env(BYTEPOD_SDC) [file join $root flow byte_top.sdc]
  set sta [dict create]
  foreach corner {slow fast} {
    set ::env(BYTEPOD_LIBS) [dict get $corner_libs $corner]
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads $cores -exit \
        [file join $root flow sta_corner.tcl] >& $sta_log} out]} {
      puts stderr [exec tail -n 30 $sta_log]
      fail "the timing run at $corner failed (log: $sta_log)"
    }
    set text [read_text $sta_log]
    foreach name {setup_slack_ps hold_slack_ps setup_endpoints clocks antenna_nets cells
        max_slew_violations max_capacitance_violations max_fanout_violations} {
      dict set sta $corner $name [figure_of $text $name "timing at $corner"]
    }
    if {[dict get $sta $corner clocks] != 4} {
      fail "timing at $corner: [dict get $sta $corner clocks] clocks defined (clk2, clk1, ck2_rx, ck1_rx expected)"
    }
    if {[dict get $sta $corner setup_endpoints] < 100} {
      fail "timing at $corner: only [dict get $sta $corner setup_endpoints] timed endpoints"
    }
  }

  set lines [figure_lines $drc $sta]
  lappend lines "flow_wall_min = [format %.1f $wall_min]" "flow_cpu_min = [format %.1f $cpu_min]"
  return $lines
}

# Run as a script (tclsh flow/flow.tcl); sourced, it only defines its procedures (for its tests).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
  main
}
