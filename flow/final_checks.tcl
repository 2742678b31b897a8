# Slack at each corner and unrouted nets of the final layout (6_final_checks.rpt)

set checks_report $::env(REPORTS_DIR)/6_final_checks.rpt
file delete -force $checks_report

proc checks_heading { report title } {
  set channel [open $report a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# report_worst_slack has no corner option, so the slack table of report_checks is
# written for each corner and delay type.
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    checks_heading $checks_report "$corner report_checks -path_delay $delay"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $checks_report
  }
}

# unrouted nets, counted as design_is_routed judges them
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net isConnectedByAbutment] } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
checks_heading $checks_report "unrouted nets"
set channel [open $checks_report a]
puts $channel "unrouted nets $unrouted"
close $channel
