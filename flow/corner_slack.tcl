# worst slack at each corner

# Write each corner's worst slack in report_worst_slack's words, because that command
# gives only the worst over every corner.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
  puts $channel "Corner: $corner"
  foreach side {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $channel "worst slack $side [format %.4f [sta::time_sta_ui $slack]]"
  }
}
close $channel
