set out [open $::env(TISMIRA_FLOW_REPORT) w]

# SLACK PER CORNER
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup max hold min} {
        set ends [find_timing_paths -path_delay $min_max -corner $corner -sort_by_slack]
        if {[llength $ends] == 0} {
            puts $out "slack $corner $check none"
        } else {
            puts $out "slack $corner $check [sta::format_time [[lindex $ends 0] slack] 4]"
        }
    }
}

# ROUTING
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] == "NULL"} {
        incr unrouted
    }
}
puts $out "unrouted $unrouted"
puts $out "antenna [check_antennas]"
close $out
