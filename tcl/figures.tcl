#!/usr/bin/env tclsh
# Usage: figures.tcl BENCH [SAMPLES_FILE]. Prints the bench's figures as "name = value".

source [file join [file dirname [file normalize [info script]]] karis_measure.tcl]
namespace import karis::measure::*

set lanes {0 1 2 3}

proc print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc frame_figures {samples} {
    set errors [lane_errors $samples $::lanes]
    foreach lane $::lanes error $errors {
        print lane${lane}_error_pct $error
    }
    lassign [worst $errors] lane error
    print error_pct $error
    print worst_lane $lane

    # The output in its phase must not rise past the value the ADC reads at its end
    # (design review N4: DEN small while NUM is connected sent it to 280% of full scale).
    set peaks {}
    set overshoots {}
    foreach lane $::lanes {
        lassign [require $samples lane${lane}_peak lane${lane}_out lane${lane}_full_scale] peak out full_scale
        set peak_share [share $peak $full_scale "lane $lane"]
        lappend peaks [expr {$peak_share * 100.0}]
        lappend overshoots [expr {($peak_share - [share $out $full_scale "lane $lane"]) * 100.0}]
    }
    print output_peak_pct [lindex [worst $peaks] 1]
    print output_overshoot_pct [lindex [worst $overshoots] 1]

    # A lane without light reads the channel's offset, which must not hide below zero.
    foreach lane $::lanes {
        lassign [require $samples lane${lane}_level lane${lane}_out lane${lane}_full_scale] level out full_scale
        if {$level == 0} {
            print zero_out_pct [expr {[share $out $full_scale "lane $lane"] * 100.0}]
        }
    }
}

proc linearity_figures {samples} {
    set inputs {}
    set outputs {}
    for {set level 0} {[dict exists $samples input$level]} {incr level} {
        lassign [require $samples input$level out$level full_scale$level] input out full_scale
        lappend inputs $input
        lappend outputs [share $out $full_scale "level $level"]
    }
    if {[llength $inputs] != 12} {
        error "linearity needs twelve levels, found [llength $inputs]"
    }
    print inl_pct [inl_pct $inputs $outputs 1.0]
}

proc spread_figures {samples} {
    set figures {0 {lane_dev_pct lane_max_diff_pct}}
    if {[dict exists $samples mode1_lane0_out]} {
        lappend figures 1 {offset_only_dev_pct offset_only_max_diff_pct}
    }
    foreach {mode names} $figures {
        set ratios {}
        foreach lane $::lanes {
            lassign [require $samples mode${mode}_lane${lane}_out mode${mode}_lane${lane}_full_scale] out full_scale
            lappend ratios [share $out $full_scale "lane $lane in mode $mode"]
        }
        lassign $names deviation difference
        print $deviation [lane_deviation $ratios 1]
        print $difference [max_difference $ratios]
    }
}

proc settling_figures {samples} {
    lassign [require $samples full_scale late_after last_after] full_scale late_after last_after
    if {$last_after <= $late_after} {
        error "the last reading ($last_after s) must come after the late one ($late_after s)"
    }
    set errors {}
    set droops {}
    foreach order {1 2} {
        lassign [require $samples order${order}_end order${order}_late order${order}_last] end late last
        lassign [settled_value $end $late $last $late_after $last_after] final slope
        set error [expr {abs([share $end $full_scale "order $order"] - $final / $full_scale) * 100.0}]
        print order${order}_error_pct $error
        lappend errors $error
        lappend droops [expr {abs($slope) / $full_scale * 100.0 * 1e-6}]
    }
    print error_pct [lindex [worst $errors] 1]
    print droop_pct_per_us [lindex [worst $droops] 1]
}

proc main {argv} {
    lassign $argv bench path
    if {[info commands ${bench}_figures] eq "" || $bench eq ""} {
        error "unknown bench '$bench'; one of frame, linearity, spread, settling"
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no samples file given and SIGNOFF_DIR is not set"
        }
        set path [file join $::env(SIGNOFF_DIR) $bench.dat]
    }
    ${bench}_figures [read_samples $path]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
