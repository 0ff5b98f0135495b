# Hook after the flow's final report (POST_FINAL_REPORT_TCL): worst setup and hold slack of the
# routed, extracted design at each library corner of CORNERS, for termdualband.flowreport.
# The flow's own metrics hold only the worst over all corners.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $path w]
puts $out "# worst slack by library corner, ns, after detailed routing and extraction"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $out "corner $corner"
  puts $out [format "setup_slack_ns %.4f" [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $out [format "hold_slack_ns %.4f" [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
close $out
puts "Wrote $path"
