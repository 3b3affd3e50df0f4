# ------------------------------------------------------------------------------
# final_report.tcl: worst slack of each corner after extraction
# ------------------------------------------------------------------------------

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report_file w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner \
            -group_path_count 1 -sort_by_slack]
        if {[llength $paths] == 0} {
            error "no $check paths at corner $corner"
        }
        set slack [get_property [lindex $paths 0] slack]
        puts $channel [format "%-6s %-5s %12.3f" $corner $check $slack]
    }
}

close $channel
