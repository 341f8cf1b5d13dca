#!/usr/bin/env tclsh
# Usage: results_table.tcl CONFIG RUN_FOLDER ... Prints the README's results table from the
# spec/values.csv and report.json of sign-off runs, one column per corner, each cell giving
# every run's value with the view it was simulated on. The last run's report gives the status.
# CONFIG, the sign-off configuration that the runs share, tells which rows come from a bench
# with no corners (the logic), whose figure is the same in every run and is shown once.

package require csv
package require json

set corners {tt ss_cold ff_hot}

proc read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a configuration and its includes whose bench runs with no corners. Only the keys
# that this needs are read: include, and name, figure and no_corners in [[spec]] and [[bench]].
proc logic_rows {config} {
    set benches {}
    set figures [dict create]
    set files [list $config]
    while {[llength $files] > 0} {
        set files [lassign $files path]
        set section ""
        set name ""
        foreach line [split [read_file $path] \n] {
            set line [string trim $line]
            if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
                set name ""
            } elseif {[regexp {^\[} $line]} {
                set section ""
            } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
                switch -- $section/$key {
                    /include {lappend files $value}
                    spec/name - bench/name {set name $value}
                    spec/figure {dict set figures $name [lindex [split $value .] 0]}
                    bench/no_corners {lappend benches $name}
                }
            }
        }
    }
    if {[dict size $figures] == 0} {
        error "$config: no \[\[spec\]\] row with a figure"
    }
    set rows {}
    dict for {row bench} $figures {
        if {$bench in $benches} {lappend rows $row}
    }
    return $rows
}

# Signoff calls a whole-channel run "schematic" because the sequencer's kit buffers come
# from their SPICE netlist. Such a run is shown as ext* when every deck of the run that
# holds the channel took it from the project's extraction.
proc channel_extracted {folder} {
    set decks 0
    foreach path [glob -nocomplain -directory [file join $folder spec] */*/cells.spice] {
        set text [read_file $path]
        if {![regexp -line {^\.subckt karis_channel } $text]} {
            continue
        }
        if {![regexp -line {^\* karis_channel, extracted by the project$} $text]} {
            return 0
        }
        incr decks
    }
    return [expr {$decks > 0}]
}

# Values of one run: a dict of row key, then corner, to "value view". A row run with
# parameters gets them in its key, as "spread wide=1".
proc read_values {folder} {
    set schematic_view [expr {[channel_extracted $folder] ? "ext*" : "sch"}]
    set lines [split [string trim [read_file [file join $folder spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$folder: values.csv does not start with its header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$folder: unreadable line '$line'"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "$folder: row $row at '$where' has no number ('$value')"
        }
        set where [lindex [split $where ,] 0]
        set corner [lindex $where 0]
        set key [string trim "$row [lrange $where 1 end]"]
        set view [expr {$netlist eq "schematic" ? $schematic_view : "ext"}]
        dict set values $key $corner [list $value $view]
    }
    return $values
}

# Status and limit of each row, from the run's report. Stretch rows stand in its notes.
proc read_report {folder} {
    set report [json::json2dict [read_file [file join $folder report.json]]]
    if {![dict exists $report checks spec items]} {
        error "$folder: report.json has no spec items"
    }
    set rows [dict create]
    foreach item [dict get $report checks spec items] {
        set limit ""
        regexp {\(((?:at least|at most|no limit)[^)]*)\)} [dict get $item text] -> limit
        dict set rows [dict get $item name] [list [dict get $item status] $limit]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), ([a-z]+)[^(]*\(([^)]*)\)} $note -> name verdict limit]} {
                dict set rows $name [list "stretch, $verdict" $limit]
            }
        }
    }
    return $rows
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude != 0 && ($magnitude < 0.01 || $magnitude >= 1e4)} {
        return [format %.3g $value]
    }
    return [format %.4g $value]
}

proc table {config folders} {
    set logic [logic_rows $config]
    set runs {}
    foreach folder $folders {
        lappend runs [read_values $folder]
        set report [read_report $folder]
    }
    set keys {}
    foreach values $runs {
        foreach key [dict keys $values] {
            if {$key ni $keys} {lappend keys $key}
        }
    }
    set lines [list "| Row | Limit | [join $::corners { | }] | Status |" "|---|---|[string repeat ---| [llength $::corners]]---|"]
    foreach key $keys {
        set row [lindex $key 0]
        if {![dict exists $report $row]} {
            error "row $row is not in the last run's report"
        }
        lassign [dict get $report $row] status limit
        set cells {}
        foreach corner $::corners {
            set parts {}
            foreach values $runs {
                if {[dict exists $values $key $corner]} {
                    lassign [dict get $values $key $corner] value view
                    if {$row in $logic} {
                        set view logic
                    }
                    set part "[number $value] $view"
                    if {$view ne "logic" || $part ni $parts} {
                        lappend parts $part
                    }
                }
            }
            lappend cells [join $parts " / "]
        }
        lappend lines "| $key | $limit | [join $cells { | }] | $status |"
    }
    if {[string match {*ext\**} $lines]} {
        lappend lines "" "ext*: the whole channel from its extraction, the sequencer's kit buffers (sky130_fd_sc_hd__buf_2) from their SPICE netlist."
    }
    if {[string match {* logic |*} $lines]} {
        lappend lines "" "logic: a bench with no corners (the sequencer's RTL, model or routed flow), the same in every run and shown once."
    }
    return [join $lines \n]
}

proc main {argv} {
    if {[llength $argv] < 2} {
        error "give the sign-off configuration and one or more sign-off run folders"
    }
    puts [table [lindex $argv 0] [lrange $argv 1 end]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "results_table: $message"
        exit 1
    }
}
