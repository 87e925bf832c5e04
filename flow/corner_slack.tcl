# Worst slack at each corner

# Refuse estimated parasitics, the figures are for the extracted routed design
if { ![file exists $::env(RESULTS_DIR)/6_final.spef] } {
  error "no 6_final.spef, so the final report did not time the extracted design"
}

# Write one line for each corner and check, in ns
set report [open $::env(REPORTS_DIR)/erdcell_slack.rpt w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "$corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $report
