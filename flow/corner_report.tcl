# After the flow's final report (POST_FINAL_REPORT_TCL, set by flow/config.mk): the worst slack
# of each path group, setup (max) and hold (min), at each corner of CORNERS, on the routed
# parasitics and with the SDC's derate, as the final report loaded them. Written to
# REPORTS_DIR/6_corners.rpt, which measure/flow_report.py reads.
set fn $::env(REPORTS_DIR)/6_corners.rpt
set f [open $fn w]
puts $f "salvo_ctrl: worst slack by path group at each corner (ns), flow/corner_report.tcl"
close $f
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set f [open $fn a]
    puts $f "\ncorner $corner $check"
    close $f
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $fn
  }
}
