# Runs the model_* decks through signoff's header and netlist, and the model under the sequencer in Icarus.

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

namespace eval karis::run {
    namespace import ::karis::measure::read_samples ::karis::measure::require
    namespace export setting expand_deck simulate compile_model run_model level_table stimulus
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # ngspice prints these only when a run is worthless; a failed measure is among them here.
    variable failures {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit|failed!|Warning from checkvalid|IC on non-existent node|no such vector|[Cc]annot open|failed to load}
}

proc karis::run::setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# DECKS

# The deck with the project's includes read in. A .subckt of a cell that signoff's netlist
# provides is dropped, and so is an included element that the deck itself defines again.
proc karis::run::expand_deck {path cells} {
    variable root
    set own {}
    set lines [read_lines $path]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^([A-Za-z][^\s]*)\s} $line -> name] && ![string match {[.*+]*} $line]} {
            lappend own [string tolower $name]
        }
    }
    set text [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        append text \n [expand_line $line $cells $own 0]
    }
    return $text
}

proc karis::run::read_lines {path} {
    variable root
    if {![file readable $path]} {
        error "no deck $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list \$ROOT $root \$SIGNOFF_HEADER [setting SIGNOFF_HEADER] \
        \$SIGNOFF_NETLIST [setting SIGNOFF_NETLIST]] $text]
    return [split [string trimright $text \n] \n]
}

proc karis::run::expand_line {line cells own depth} {
    variable root
    if {![regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
        return $line
    }
    if {![string match $root/* $path] || [string match $root/build/* $path]} {
        return $line
    }
    if {$depth > 8} {
        error "includes nest deeper than 8 at $path"
    }
    set kept {}
    set skipping ""
    set dropping 0
    foreach inner [read_lines $path] {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\.ends(\s|$)} $inner]} {
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $inner -> name] && [lsearch -exact [string tolower $cells] [string tolower $name]] >= 0} {
            set skipping $name
            continue
        }
        if {[string match +* $inner]} {
            if {!$dropping} {
                lappend kept $inner
            }
            continue
        }
        set dropping [expr {[regexp {^([A-Za-z]\S*)\s} $inner -> name] && [lsearch -exact $own [string tolower $name]] >= 0}]
        if {!$dropping} {
            lappend kept [expand_line $inner $cells $own [expr {$depth + 1}]]
        }
    }
    return [join $kept \n]
}

# Runs benches/NAME.spice in its own folder with .param overrides placed before its
# control block, and returns the samples it wrote. Any error in the log is a failure.
proc karis::run::simulate {name overrides cells} {
    variable root
    variable failures
    set folder [file join [setting SIGNOFF_DIR] $name]
    file mkdir $folder
    set text [expand_deck [file join $root benches $name.spice] $cells]
    set parameters [join [lmap {key value} $overrides {format ".param %s=%.10g" $key $value}] \n]
    if {$parameters ne ""} {
        if {![regexp -nocase -indices -line {^\.control\s*$} $text where]} {
            error "benches/$name.spice has no control block"
        }
        set text "[string range $text 0 [expr {[lindex $where 0] - 1}]]$parameters\n[string range $text [lindex $where 0] end]"
    }
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set log [file join $folder $name.log]
    set started [clock milliseconds]
    set status [catch {exec -ignorestderr -- env OPENBLAS_NUM_THREADS=1 sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $log r]
    set output [read $channel]
    close $channel
    set bad [lsearch -all -inline -regexp [split $output \n] $failures]
    if {$status || [llength $bad]} {
        error "ngspice failed on $name ([lindex [concat $bad [list $message]] 0]); see $log"
    }
    return [list [read_samples [file join $folder $name.dat]] $seconds]
}

# MODEL IN ICARUS

proc karis::run::compile_model {parameters image} {
    variable root
    set log [file rootname $image].log
    if {[catch {exec iverilog -g2012 -DPARAMETER_FILE="$parameters" -o $image \
            [file join $root model karis_model_tb.sv] [file join $root rtl karis_sequencer.sv] \
            [file join $root model karis_model.sv] > $log 2>@1}]} {
        error "iverilog failed; see $log"
    }
}

# Plays a stimulus of {slot photocurrent wide} rows and returns the share of every slot
# and its node ratio.
proc karis::run::run_model {image stimulus name mode} {
    set folder [file dirname $image]
    set stimulus_file [file join $folder $name.stimulus]
    set outputs [file join $folder $name.out]
    set channel [open $stimulus_file w]
    foreach row $stimulus {
        puts $channel [join $row " "]
    }
    close $channel
    file delete $outputs
    set log [file join $folder $name.log]
    set status [catch {exec vvp -n $image +stimulus=$stimulus_file +out=$outputs +mode=$mode > $log 2>@1}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {FATAL|ERROR|Error} $text]} {
        error "the model failed on $name; see $log"
    }
    set samples [read_samples $outputs]
    set shares {}
    set ratios {}
    for {set slot 0} {$slot < [llength $stimulus]} {incr slot} {
        lassign [require $samples slot${slot}_out slot${slot}_ratio] share ratio
        lappend shares $share
        lappend ratios $ratio
    }
    return [list $shares $ratios]
}

# LEVELS

# Levels 0 to 7 are 5% plus 12.857% steps, two in each lane's slots of frames 1 and 2,
# as the linearity bench has them. Frame 0 repeats frame 1. Returns {slot level wide}.
proc karis::run::level_table {} {
    set step [expr {0.9 / 7}]
    set order {{7 0 5 2} {7 0 5 2} {3 4 1 6} {7 0 5 2} {3 4 1 6}}
    set rows {}
    set slot 0
    foreach levels $order wide {0 0 0 1 1} {
        foreach level $levels {
            lappend rows [list $slot [expr {0.05 + $level * $step}] $wide]
            incr slot
        }
    }
    return $rows
}

proc karis::run::stimulus {rows narrow_scale wide_scale} {
    return [lmap row $rows {
        lassign $row slot level wide
        list $slot [format %.10g [expr {$level * ($wide ? $wide_scale : $narrow_scale)}]] $wide
    }]
}
