set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
sta::redirect_file_begin $report
puts "units"
report_units
puts "clocks"
report_clock_properties
foreach corner $::env(CORNERS) {
  puts "setup $corner"
  report_checks -scenes $corner -path_delay max -format slack_only
  puts "hold $corner"
  report_checks -scenes $corner -path_delay min -format slack_only
}
puts "end"
sta::redirect_file_end
