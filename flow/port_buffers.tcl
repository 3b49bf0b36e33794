# Port buffers (PRE_GLOBAL_PLACE_TCL of flow/config.mk, with DONT_BUFFER_PORTS = 1 so that the stock
# step adds none): a buffer at every port that switches, none on the word clocks' outputs clk1 and
# ck1_rx. The stock buffer_ports puts one on those too, and the tree builder then skips the whole clock
# net, whose sinks are the domain's registers ("already has clock buffer", CTS-0105); the clock inputs
# clk2 and ck2_rx it leaves to the tree itself. The kit's cells that the flow may not use are set first,
# as the stock step does before its own buffering.
set_dont_use $::env(DONT_USE_CELLS)
buffer_ports -inputs -outputs -buffer_cell BUFx2_ASAP7_75t_R
set block [ord::get_db_block]
foreach clock_port {clk1 ck1_rx} {
  set port [$block findBTerm $clock_port]
  if {$port eq "NULL"} {
    error "port_buffers: no port $clock_port"
  }
  set drivers {}
  foreach iterm [[$port getNet] getITerms] {
    if {[$iterm isOutputSignal]} {
      lappend drivers [$iterm getInst]
    }
  }
  if {[llength $drivers] != 1 || ![string match BUF* [[[lindex $drivers 0] getMaster] getName]]} {
    error "port_buffers: $clock_port is not driven by one port buffer ([llength $drivers] drivers)"
  }
  remove_buffers [list [[lindex $drivers 0] getName]]
}
