# WORST SLACK AT EACH CORNER
# The stock report gives the worst over both corners only.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit_s [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -corner $corner -max]"
  puts $report "$corner hold [worst_slack -corner $corner -min]"
}
close $report
