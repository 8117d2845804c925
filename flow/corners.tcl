# the stock report takes the worst of both corners, so each corner is asked alone
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check option} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $option]
    puts $corner_report [format "%s %s %.4f" $corner $check $slack]
  }
}
close $corner_report
