# ----------------------------------------------------------------------------
# final_report.tcl: per-corner slacks and output arrivals
# ----------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_mimro_corners.rpt
close [open $report w]

proc section { report title } {
    set out [open $report a]
    puts $out "\n== $title =="
    close $out
}

# The SDC's data checks carry the shorter of the corners' limits, so each
# corner's own limits are set before its paths are reported.
# A_Q[1:0] reach the row drivers through the PA lines and A_Q[3:2] the P-line
# gates through the PB lines, so they have their own limits (flow_wlen.py).
#                    port     limit
set ::settle_limits {
                     rd       GO_TO_WLEN
                     wr       GO_TO_WLEN
                     a_q[0]   PA_ALLOWANCE
                     a_q[1]   PA_ALLOWANCE
                     a_q[2]   PB_ALLOWANCE
                     a_q[3]   PB_ALLOWANCE
}

proc settle_limit { port corner } {
    return $::env(MIMRO_[dict get $::settle_limits $port]_[string toupper $corner]_NS)
}

proc settle_checks { corner } {
    foreach port [dict keys $::settle_limits] {
        set_data_check -rise_from [get_ports go] -to [get_ports $port] \
            -setup [expr {-[settle_limit $port $corner]}]
    }
}

# worst settle slack of each port, with its limit
proc settle_ports { report corner } {
    set out [open $report a]
    foreach port [dict keys $::settle_limits] {
        set slack ""
        foreach path [find_timing_paths -path_delay max -scenes $corner -to [get_ports $port]] {
            set slack [get_property $path slack]
        }
        if { $slack eq "" } {
            close $out
            error "final_report: no settle path to $port at the $corner corner"
        }
        puts $out [format "%-7s limit %7.4f slack %7.4f" $port [settle_limit $port $corner] $slack]
    }
    close $out
}

# worst path of every path group, one corner at a time
foreach corner $::env(CORNERS) {
    settle_checks $corner
    section $report "setup $corner"
    report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $report
    section $report "hold $corner"
    report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report
}

# A_Q, RD and WR against GO plus their limits (the SDC's data checks),
# and GO's own arrivals from the CLK pin edge
foreach corner $::env(CORNERS) {
    settle_checks $corner
    section $report "settle $corner"
    report_checks -path_delay max -scenes $corner -to [get_ports {a_q[*] rd wr}] \
        -format full_clock_expanded >> $report
    section $report "settle ports $corner"
    settle_ports $report $corner
    section $report "earliest go $corner"
    report_checks -path_delay min -scenes $corner -unconstrained -from [get_clocks clk] \
        -rise_to [get_ports go] -format full_clock_expanded >> $report
    section $report "latest go $corner"
    report_checks -path_delay max -scenes $corner -unconstrained -from [get_clocks clk] \
        -rise_to [get_ports go] -format full_clock_expanded >> $report
}
