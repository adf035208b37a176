# The flow's final report gives the worst slack over both corners, so each
# corner is asked for apart, from the final layout and its parasitics.
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(SLACK_REPORT) w]
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  puts $report "$corner setup [worst_slack -corner $corner -max]"
  puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report
