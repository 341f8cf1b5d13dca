# Figures of the sequencer's OpenROAD flow, read from its final reports.

namespace eval karis::flow {
    namespace export read_text report_sections worst_slack slack_figures route_drc_count antenna_net_count unrouted_net_count
}

proc karis::flow::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SLACK
# The final report is a row of sections, each a line of '=' signs, a title line and a
# line of '-' signs, then the tool's own output. Sections are returned by title.
proc karis::flow::report_sections {text} {
    set sections [dict create]
    set lines [split $text \n]
    set title ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^=+$} $line] && [regexp {^-+$} [lindex $lines [expr {$index + 2}]]]} {
            set title [string trim [lindex $lines [expr {$index + 1}]]]
            if {[dict exists $sections $title]} {
                error "section '$title' appears twice"
            }
            dict set sections $title {}
            incr index 2
            continue
        }
        if {$title ne ""} {
            dict lappend sections $title $line
        }
    }
    return $sections
}

# Smallest slack of the path reports in one section. Each slack line must read as a
# number and MET or VIOLATED, in agreement with its sign.
proc karis::flow::worst_slack {sections title} {
    if {![dict exists $sections $title]} {
        error "report has no section '$title'"
    }
    set worst {}
    foreach line [dict get $sections $title] {
        if {![string match *slack* $line]} continue
        if {![regexp {^\s*(-?[0-9]+\.[0-9]+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack verdict]} {
            error "unparsed slack line in '$title': '[string trim $line]'"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "slack $slack marked $verdict in '$title'"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "section '$title' holds no path"
    }
    return $worst
}

# Setup slack is the worst of the max paths, hold slack the worst of the min paths, with
# recovery and removal in their groups. The report's own worst max slack must agree.
proc karis::flow::slack_figures {path} {
    set sections [report_sections [read_text $path]]
    set setup [worst_slack $sections "finish report_checks -path_delay max"]
    set hold [worst_slack $sections "finish report_checks -path_delay min"]
    if {![dict exists $sections "finish report_worst_slack"]} {
        error "report has no section 'finish report_worst_slack'"
    }
    set stated {}
    foreach line [dict get $sections "finish report_worst_slack"] {
        regexp {^worst slack max (-?[0-9]+\.[0-9]+)$} [string trim $line] -> stated
    }
    if {$stated eq ""} {
        error "report states no worst max slack"
    }
    if {abs($stated - $setup) > 0.011} {
        error "worst max slack $stated disagrees with the max paths' $setup"
    }
    return [dict create setup $setup hold $hold]
}

# ROUTING DRC
# The detailed router writes one entry per violation: a 'violation type:' line, then its
# sources, an optional comment and its box with the layer.
proc karis::flow::route_drc_count {path} {
    set count 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^(srcs:|comment:|bbox = \()} $line]} {
            error "$path:$number: unparsed line '$line'"
        }
    }
    return $count
}

# ANTENNAS
# check_antennas runs more than once in the routing step, and the last count is the one
# that the routed layout keeps.
proc karis::flow::antenna_net_count {path} {
    set count {}
    foreach line [split [read_text $path] \n] {
        if {[string match {*ANT-0002*} $line]} {
            if {![regexp {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} $line -> count]} {
                error "$path: unparsed antenna line '[string trim $line]'"
            }
        }
    }
    if {$count eq ""} {
        error "$path has no antenna check"
    }
    return $count
}

# UNROUTED NETS
# A net of the final DEF with two or more connections must carry a ROUTED wire.
proc karis::flow::unrouted_net_count {path} {
    set text [read_text $path]
    if {![regexp {\nNETS ([0-9]+) ;(.*?)\nEND NETS} $text -> declared body]} {
        error "$path has no NETS section"
    }
    set nets 0
    set unrouted 0
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq ""} continue
        if {![regexp {^- (\S+)((?:\s+\(\s*\S+\s+\S+\s*\))*)(.*)$} $statement -> name connections rest]} {
            error "$path: unparsed net '[string range $statement 0 60]'"
        }
        incr nets
        set pins [regexp -all {\(} $connections]
        if {$pins >= 2 && ![regexp {\+ ROUTED } $rest]} {
            incr unrouted
        }
    }
    if {$nets != $declared} {
        error "$path declares $declared nets and holds $nets"
    }
    return $unrouted
}
