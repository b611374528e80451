# ============================================================================
# corner_slack.tcl  Worst slack of each corner after extraction
# ============================================================================

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach name [sta::scenes] {
    set scene [sta::find_scene $name]
    puts $report "$name setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
    puts $report "$name hold  [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $report
