# Worst slack at each library corner

# write each corner's own worst, as the flow's metrics keep only the worst over all corners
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
