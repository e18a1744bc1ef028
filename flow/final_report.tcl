# worst slack of each corner, and the nets that the router left without a wire
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc append_line {report line} {
  set file [open $report a]
  puts $file $line
  close $file
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    append_line $report "corner $corner $check"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $report
  }
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
append_line $report "unrouted nets $unrouted"
