# ------------------------------------------------------------------------------
# corners.tcl    worst slack of each corner after the final report
# ------------------------------------------------------------------------------
# Sourced by the flow's final report step (POST_FINAL_REPORT_TCL), where the
# routed parasitics are read and every clock is propagated. The final metrics
# hold only the worst over both corners, so each corner is written here, in ns.

set report [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check bound} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $scene $bound] * 1e9}]
        puts $report [format "%s %s %.4f" $corner $check $slack]
    }
}

close $report
