#!/usr/bin/env tclsh
# Usage: merge_fingers.tcl EXTRACTED.spice > MERGED.spice
# Magic extracts every finger of a drawn transistor as a device of its own, which makes
# the channel's transient runs nearly twice as slow. This joins the fingers that share
# their model, gate, bulk, length and source/drain pair into one device with the summed
# width, areas and perimeters and nf set to the count. Every other line, the capacitors
# among them, is kept as it was.

proc read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc is_mosfet {fields} {
    return [expr {[string match -nocase x* [lindex $fields 0]] && [llength $fields] > 6
        && [regexp {fet} [lindex $fields 5]]}]
}

# A SPICE number, with its scale suffix (1.8k, 0.5u, 2meg)
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        error "no number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

proc parameters {fields line} {
    set values [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $field -> name text] || [catch {spice_number $text} value]} {
            error "unreadable parameter '$field' in: $line"
        }
        dict set values $name $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $values $name]} {
            error "no $name in: $line"
        }
    }
    return $values
}

proc merge {lines} {
    set order {}
    set devices [dict create]
    set output {}
    set ends_seen 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![is_mosfet $fields]} {
            if {[string match -nocase .ends* [lindex $fields 0]]} {
                foreach key $order {
                    lappend output [device_line [dict get $devices $key]]
                }
                set order {}
                set devices [dict create]
                set ends_seen 1
            }
            lappend output $line
            continue
        }
        lassign $fields name drain gate source bulk model
        set values [parameters $fields $line]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [dict get $values l]]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model l [dict get $values l] w 0 ad 0 as 0 pd 0 ps 0 nf 0]
        }
        set device [dict get $devices $key]
        # A finger drawn the other way round brings its drain area to the source side.
        set swapped [expr {$drain ne [dict get $device drain]}]
        foreach {own other} {ad as as ad pd ps ps pd} {
            set from [expr {$swapped ? $other : $own}]
            dict set device $own [expr {[dict get $device $own] + [dict get $values $from]}]
        }
        dict set device w [expr {[dict get $device w] + [dict get $values w]}]
        dict set device nf [expr {[dict get $device nf] + 1}]
        dict set devices $key $device
    }
    if {!$ends_seen} {
        error "the netlist has no .ends"
    }
    return $output
}

proc device_line {device} {
    dict with device {
        return [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            $name $drain $gate $source $bulk $model $ad $pd $as $ps $w $l $nf]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [catch {puts [join [merge [read_lines [lindex $argv 0]]] \n]} message]} {
        puts stderr "merge_fingers: [expr {[info exists message] ? $message : {give one netlist}}]"
        exit 1
    }
}
