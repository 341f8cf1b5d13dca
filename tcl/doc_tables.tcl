#!/usr/bin/env tclsh
# Usage: doc_tables.tcl areas SIGNOFF_ROOT CELL ...
#        doc_tables.tcl splice FILE NAME TEXT_FILE
# areas prints each cell's area from the report.json of its own sign-off run; splice replaces
# the generated block NAME of FILE, between its BEGIN and END markers, with TEXT_FILE.

package require json

proc read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc areas {root cells} {
    if {[llength $cells] == 0} {
        error "name at least one cell"
    }
    set lines [list "| Cell | Area (um2) |" "|---|---|"]
    foreach cell $cells {
        set report [json::json2dict [read_file [file join $root $cell report.json]]]
        set key $cell.area_um2
        if {![dict exists $report figures $key]} {
            error "$cell: report.json has no $key"
        }
        set area [dict get $report figures $key]
        if {![string is double -strict $area] || $area <= 0} {
            error "$cell: area '$area' is no positive number"
        }
        lappend lines [format "| %s | %.0f |" $cell $area]
    }
    return [join $lines \n]
}

# The markers are HTML comments, so the Markdown shows only the block between them.
proc splice {path name text_path} {
    set text [read_file $path]
    set begin "<!-- BEGIN $name"
    set end "<!-- END $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < 0 || $last < $first} {
        error "$path has no block $name between BEGIN and END markers"
    }
    set opening [string first \n $text $first]
    set block [string trim [read_file $text_path] \n]
    set result "[string range $text 0 $opening]$block\n[string range $text $last end]"
    set channel [open $path w]
    puts -nonewline $channel $result
    close $channel
}

proc main {argv} {
    set command [lindex $argv 0]
    switch -- $command {
        areas {
            puts [areas [lindex $argv 1] [lrange $argv 2 end]]
        }
        splice {
            if {[llength $argv] != 4} {
                error "splice needs FILE NAME TEXT_FILE"
            }
            splice {*}[lrange $argv 1 end]
        }
        default {
            error "unknown command '$command'; one of areas, splice"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "doc_tables: $message"
        exit 1
    }
}
