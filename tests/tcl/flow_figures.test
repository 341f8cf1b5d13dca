package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. tcl flow_figures.tcl]
namespace import karis::flow::*

set cases [file join [file dirname [file normalize [info script]]] .. cases]

# SLACK
test slack-known "worst setup and hold, the smaller path first in one section and second in the other" -body {
    set slacks [slack_figures [file join $cases flow_finish.rpt]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {13.05 0.28}
test slack-negative "violated paths keep their sign" -body {
    set slacks [slack_figures [file join $cases flow_finish_violated.rpt]]
    list [dict get $slacks setup] [dict get $slacks hold]
} -result {-1.50 -0.12}
test slack-unconstrained "unconstrained paths are not setup or hold paths" -body {
    set sections [report_sections [read_text [file join $cases flow_finish.rpt]]]
    worst_slack $sections "finish report_checks -unconstrained"
} -result -5.00
test slack-missing-report "a missing report fails" -body {
    slack_figures [file join $cases no_such_finish.rpt]
} -returnCodes error -match glob -result "no report *"
test slack-missing-section "a report without min paths fails" -body {
    slack_figures [file join $cases flow_finish_no_hold.rpt]
} -returnCodes error -match glob -result "*no section 'finish report_checks -path_delay min'"
test slack-garbled "a slack line that is not a number fails" -body {
    slack_figures [file join $cases flow_finish_garbled.rpt]
} -returnCodes error -match glob -result "unparsed slack line*"
test slack-verdict "a positive slack marked VIOLATED fails" -body {
    slack_figures [file join $cases flow_finish_wrong_verdict.rpt]
} -returnCodes error -match glob -result "slack 0.28 marked VIOLATED*"
test slack-disagree "a stated worst slack unlike the max paths fails" -body {
    slack_figures [file join $cases flow_finish_disagree.rpt]
} -returnCodes error -match glob -result "*12.00 disagrees*"
test slack-empty "a section without paths fails" -body {
    set text "\n=====\nfinish report_checks -path_delay min\n-----\nNo paths found.\n"
    worst_slack [report_sections $text] "finish report_checks -path_delay min"
} -returnCodes error -match glob -result "*holds no path"

# ROUTING DRC
test drc-known "three entries, one with a comment line" -body {
    route_drc_count [file join $cases flow_route_drc.rpt]
} -result 3
test drc-clean "an empty report has no violation" -body {
    route_drc_count [file join $cases flow_route_drc_clean.rpt]
} -result 0
test drc-missing "a missing report fails" -body {
    route_drc_count [file join $cases no_such_drc.rpt]
} -returnCodes error -match glob -result "no report *"
test drc-garbled "an entry without its 'violation type:' line fails" -body {
    route_drc_count [file join $cases flow_route_drc_garbled.rpt]
} -returnCodes error -match glob -result "*unparsed line 'violation: Metal Spacing'"

# ANTENNAS
test antenna-last "the last check counts, not the first or their sum" -body {
    antenna_net_count [file join $cases flow_route.log]
} -result 1
test antenna-none "a log without an antenna check fails" -body {
    antenna_net_count [file join $cases flow_route_no_antenna.log]
} -returnCodes error -match glob -result "*has no antenna check"
test antenna-garbled "an antenna count that is not a number fails" -body {
    antenna_net_count [file join $cases flow_route_garbled.log]
} -returnCodes error -match glob -result "*unparsed antenna line*"

# UNROUTED NETS
test unrouted-known "one two-pin net without wire; a one-pin net needs none" -body {
    unrouted_net_count [file join $cases flow_final.def]
} -result 1
test unrouted-short "fewer nets than declared fails" -body {
    unrouted_net_count [file join $cases flow_final_short.def]
} -returnCodes error -match glob -result "*declares 5 nets and holds 4"
test unrouted-no-nets "a DEF without NETS fails" -body {
    unrouted_net_count [file join $cases flow_final_no_nets.def]
} -returnCodes error -match glob -result "*has no NETS section"

cleanupTests
