# After clock tree synthesis (POST_CTS_TCL). apus_ctl has two flops beside its FC pin: a tree only
# adds insertion delay (about 0.25 ns at the slow corner, two buffer levels) on a path whose
# budget is a quarter FC period (the SDC). The tree's buffers are removed, so that FC drives both
# clock pins directly, as in the hand-written netlist; then the stock timing repair runs
# (SKIP_CTS_REPAIR_TIMING = 1 skips the one before this step).
set tree_buffers {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match clkbuf_* [$inst getName]] } {
    lappend tree_buffers [$inst getName]
  }
}
puts "post_cts: removing [llength $tree_buffers] clock tree buffers: $tree_buffers"
if { [llength $tree_buffers] > 0 } {
  remove_buffers [get_cells $tree_buffers]
}
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
