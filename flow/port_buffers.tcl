# Port buffers (PRE_GLOBAL_PLACE_TCL of flow/config.mk, with DONT_BUFFER_PORTS = 1 so that the stock
# step adds none): a buffer at every port that switches, none on the word clock's output clk1. The
# stock buffer_ports puts one on clk1 too, and the tree builder then skips the whole clk1 net, whose
# sinks are most of the registers ("already has clock buffer", CTS-0105); the clock inputs clk2 and
# ck2_rx it leaves to the tree itself. The kit's cells that the flow may not use are set first, as the
# stock step does before its own buffering.
set_dont_use $::env(DONT_USE_CELLS)
buffer_ports -inputs -outputs -buffer_cell BUFx2_ASAP7_75t_R
set block [ord::get_db_block]
set clk1_port [$block findBTerm clk1]
if {$clk1_port eq "NULL"} {
  error "port_buffers: no port clk1"
}
set clk1_buffers {}
foreach iterm [[$clk1_port getNet] getITerms] {
  if {[$iterm isOutputSignal]} {
    lappend clk1_buffers [$iterm getInst]
  }
}
if {[llength $clk1_buffers] != 1
    || ![string match BUF* [[[lindex $clk1_buffers 0] getMaster] getName]]} {
  error "port_buffers: clk1 is not driven by one port buffer ([llength $clk1_buffers] drivers)"
}
remove_buffers [list [[lindex $clk1_buffers 0] getName]]
