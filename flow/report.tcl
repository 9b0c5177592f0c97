# Reports on the routed apus_ctl (6_final.odb), one openroad session each:
#   APUS_MODE=timing APUS_CORNER=slow|fast APUS_LIB=<Liberty of that corner>
#     RC extracted with the platform's OpenRCX rules, the committed SDC (with its 5% derate),
#     clocks propagated; prints "worst slack max X" (setup) and "worst slack min Y" (hold).
#   APUS_MODE=checks
#     the detailed router's DRC on the final database, antenna check, signal nets left unrouted;
#     prints "DRC markers: N", the antenna counts (ANT-0001, ANT-0002) and "unrouted nets: N".
# Inputs: APUS_ODB, APUS_SDC, APUS_RCX, APUS_OUT (a folder for reports).
read_db $::env(APUS_ODB)
set block [ord::get_db_block]

if { $::env(APUS_MODE) eq "timing" } {
  set corner $::env(APUS_CORNER)
  define_corners $corner
  read_liberty -corner $corner $::env(APUS_LIB)
  read_sdc $::env(APUS_SDC)
  set_propagated_clock [all_clocks]
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(APUS_RCX)
  puts "corner $corner"
  report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
  report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
} elseif { $::env(APUS_MODE) eq "checks" } {
  drt::check_drc -output_file $::env(APUS_OUT)/drc.rpt
  set category [$block findMarkerCategory DRC]
  if { $category ne "NULL" && $category ne "" } {
    puts "DRC markers: [$category getMarkerCount]"
  }
  check_antennas -report_file $::env(APUS_OUT)/antenna.rpt
  set unrouted 0
  foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } { continue }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
    if { [$net getWire] eq "NULL" } {
      puts "unrouted net: [$net getName]"
      incr unrouted
    }
  }
  puts "unrouted nets: $unrouted"
} else {
  error "APUS_MODE must be timing or checks"
}
