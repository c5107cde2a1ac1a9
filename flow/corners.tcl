# Worst setup and hold slack of the routed block at each library corner, in ns.
set stream [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
file delete [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check kind} {max setup min hold} {
    # seconds, whatever time unit the libraries use
    set slack [sta::worst_slack_scene $scene $check]
    puts $stream [format "%s %s %.4f" $corner $kind [expr {$slack * 1e9}]]
  }
  report_checks -path_delay min_max -scenes $scene -format full_clock_expanded \
    >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
}
close $stream
