# corner_report.tcl  Worst paths of the routed logic at each corner
# ==============================================================================
# The flow's own reports give the worst path over both corners only. This one gives the
# worst setup and hold path of each corner, on the same extracted parasitics.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
file delete -force $report
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "=========================================================================="
        puts $channel "$corner report_checks -path_delay $delay"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew cap} -digits 2 >> $report
    }
}

# ---- timing checks ----
# check_setup writes nothing when it finds nothing, so the report starts with its command.
set report [file join $::env(REPORTS_DIR) 6_check_setup.rpt]
set channel [open $report w]
puts $channel "check_setup -verbose"
close $channel
check_setup -verbose >> $report
