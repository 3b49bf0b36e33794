# Port buffers (PRE_GLOBAL_PLACE_TCL of flow/config.mk, with DONT_BUFFER_PORTS = 1 so that the stock
# step adds none): a buffer at every port that switches in mission mode, none on the word clocks'
# outputs clk1 and ck1_rx and none on the static settings' outputs.
# - clk1, ck1_rx: the stock buffer_ports puts one on those too, and the tree builder then skips the
#   whole clock net, whose sinks are the domain's registers ("already has clock buffer", CTS-0105); the
#   clock inputs clk2 and ck2_rx it leaves to the tree itself.
# - The slice enables and codes (pu_en, pd_en, sel_pre, sel_post, odt_en, vref_code, dly_code) and the
#   slicers' trims (trim_cal, trim_r, trim_f): outputs of registers that change only in training
#   (through the flop's output inverter or a gate of the synthesised logic; a few are tie cells), while
#   the analog blocks they drive settle over many words. A buffer there isolates nothing that switches,
#   and they are about 1,000 of the byte's 1,511 ports: their buffers were that many more cells to
#   place, pin-access and route. They stay timed (the SDC's budget on clk1) and under the electrical
#   checks (slew, capacitance, fanout), which the repair after placement mends with a buffer where a
#   long wire needs one.
# The kit's cells that the flow may not use are set first, as the stock step does before its own
# buffering.
set_dont_use $::env(DONT_USE_CELLS)
buffer_ports -inputs -outputs -buffer_cell BUFx2_ASAP7_75t_R
set block [ord::get_db_block]

# The one port buffer that drives a port's net (an error if there is none or another driver); with
# tie_ok, "" for a port that a tie cell drives (a constant, which buffer_ports leaves alone).
proc port_buffer_of {block port_name {tie_ok 0}} {
  set port [$block findBTerm $port_name]
  if {$port eq "NULL"} {
    error "port_buffers: no port $port_name"
  }
  set drivers {}
  foreach iterm [[$port getNet] getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers [$iterm getInst]
    }
  }
  if {$tie_ok && [llength $drivers] == 1 && [string match TIE* [[[lindex $drivers 0] getMaster] getName]]} {
    return ""
  }
  if {[llength $drivers] != 1 || ![string match BUF* [[[lindex $drivers 0] getMaster] getName]]} {
    error "port_buffers: $port_name is not driven by one port buffer ([llength $drivers] drivers)"
  }
  return [[lindex $drivers 0] getName]
}

set unbuffered {}
foreach clock_port {clk1 ck1_rx} {
  lappend unbuffered [port_buffer_of $block $clock_port]
}
# The static outputs by bus name: every bit of each bus, and each bus must be found.
set static_buses {pu_en pd_en sel_pre sel_post odt_en vref_code dly_code trim_cal trim_r trim_f}
set static_found [dict create]
foreach port [$block getBTerms] {
  set name [$port getName]
  set bus [lindex [split $name {[}] 0]
  if {[lsearch -exact $static_buses $bus] >= 0 && [$port getIoType] eq "OUTPUT"} {
    set buffer [port_buffer_of $block $name 1]
    if {$buffer ne ""} {
      lappend unbuffered $buffer
    }
    dict incr static_found $bus
  }
}
foreach bus $static_buses {
  if {![dict exists $static_found $bus]} {
    error "port_buffers: no output port of the static bus $bus"
  }
}
remove_buffers {*}$unbuffered
puts "port_buffers: [llength $unbuffered] port buffers removed (clk1, ck1_rx and [expr {[llength $unbuffered] - 2}] static outputs)"
