# Closure figures at every corner

# ORFS hooks are sourced inside a proc, so the channel is passed along rather than kept global.
proc closure_section {report title lines} {
    puts $report "\n=========================================================================="
    puts $report "finish $title"
    puts $report "--------------------------------------------------------------------------"
    foreach line $lines {
        puts $report $line
    }
}

set closure_report [open $::env(REPORTS_DIR)/6_closure.rpt w]

# Worst setup and hold slack, one corner at a time
foreach corner $::env(CORNERS) {
    closure_section $closure_report "worst slack $corner" [list \
        [format "worst slack max %.4f" [worst_slack -max -scene $corner]] \
        [format "worst slack min %.4f" [worst_slack -min -scene $corner]]]
}

# Count the markers that detailed routing left
set drc_markers [[ord::get_db_block] findMarkerCategory DRC]
if {$drc_markers eq "NULL"} {
    error "the final database holds no DRC markers from detailed routing"
}
closure_section $closure_report "drc violations" [list "drc violations [$drc_markers getMarkerCount]"]

# Check antennas on the final routing
closure_section $closure_report "antenna violations" [list "antenna violations [check_antennas]"]

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
closure_section $closure_report "unrouted nets" [list "unrouted nets $unrouted"]

close $closure_report
