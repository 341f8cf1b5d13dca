package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tcl figures.tcl]
set cases [file join $root tests cases]

proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

proc write_samples {name text} {
    return [makeFile $text $name]
}

test frame-known "frame prints the worst lane and its error" -body {
    lassign [run frame [file join $cases frame_known.dat]] status output
    list $status [regexp -line {^error_pct = 1$} $output] [regexp -line {^worst_lane = 1$} $output]
} -result {0 1 1}
test frame-zero "a lane without light prints its output as the zero-input figure" -body {
    lassign [run frame [file join $cases frame_zero_lane.dat]] status output
    list $status [regexp -line {^zero_out_pct = 0.3$} $output]
} -result {0 1}
test frame-lit "a frame with every lane lit prints no zero-input figure" -body {
    lassign [run frame [file join $cases frame_known.dat]] status output
    list $status [regexp -line {^zero_out_pct} $output]
} -result {0 0}
test frame-peak "the output peak in the phase and its rise over the final reading, worst lane" -body {
    lassign [run frame [file join $cases frame_known.dat]] status output
    list $status [regexp -line {^output_peak_pct = 90$} $output] [regexp -line {^output_overshoot_pct = 30$} $output]
} -result {0 1 1}
test frame-peak-last "the worst overshoot is found on the last lane too" -body {
    set text [string map {"lane3_peak 7.95e-06" "lane3_peak 9.95e-06" "lane2_peak 9e-06" "lane2_peak 6e-06"} [viewFile frame_known.dat $cases]]
    lassign [run frame [write_samples frame_peak_last.dat $text]] status output
    list $status [regexp -line {^output_peak_pct = 99.5$} $output] [regexp -line {^output_overshoot_pct = 20$} $output]
} -result {0 1 1}
test frame-peak-missing "a frame without a lane's peak fails" -body {
    set text [string map {"lane1_peak 4.1e-06\n" ""} [viewFile frame_known.dat $cases]]
    lindex [run frame [write_samples frame_no_peak.dat $text]] 0
} -result 1
test frame-missing "a frame without every lane fails" -body {
    lindex [run frame [file join $cases frame_missing_lane.dat]] 0
} -result 1
test frame-no-file "a frame with no samples file fails" -body {
    lindex [run frame /nonexistent/frame.dat] 0
} -result 1
test unknown-bench "an unknown bench fails" -body {
    lindex [run noise [file join $cases frame_known.dat]] 0
} -result 1

test settling-first "the worse order is taken when it comes first" -body {
    set path [write_samples settling_a.dat "full_scale 0.5\nlate_after 2e-6\nlast_after 5e-6\norder1_end 0.4760\norder1_late 0.4730\norder1_last 0.4700\norder2_end 0.0252\norder2_late 0.0250\norder2_last 0.0250\n"]
    lassign [run settling $path] status output
    list $status [regexp -line {^error_pct = 0.2$} $output]
} -result {0 1}
test settling-second "the worse order is taken when it comes second" -body {
    set path [write_samples settling_b.dat "full_scale 0.5\nlate_after 2e-6\nlast_after 5e-6\norder1_end 0.0252\norder1_late 0.0250\norder1_last 0.0250\norder2_end 0.4760\norder2_late 0.4730\norder2_last 0.4700\n"]
    lassign [run settling $path] status output
    list $status [regexp -line {^error_pct = 0.2$} $output]
} -result {0 1}

test settling-droop "droop is the slope of the later readings over full scale" -body {
    set path [write_samples settling_c.dat "full_scale 0.5\nlate_after 2e-6\nlast_after 5e-6\norder1_end 0.4760\norder1_late 0.4730\norder1_last 0.4700\norder2_end 0.0252\norder2_late 0.0250\norder2_last 0.0250\n"]
    lassign [run settling $path] status output
    list $status [regexp -line {^droop_pct_per_us = 0.2$} $output]
} -result {0 1}
test settling-missing "settling without the late reading fails" -body {
    set path [write_samples settling_d.dat "full_scale 0.5\nlate_after 2e-6\nlast_after 5e-6\norder1_end 0.4760\norder1_last 0.4700\norder2_end 0.0252\norder2_late 0.0250\norder2_last 0.0250\n"]
    lindex [run settling $path] 0
} -result 1
test settling-order "readings out of order fail" -body {
    set path [write_samples settling_e.dat "full_scale 0.5\nlate_after 5e-6\nlast_after 2e-6\norder1_end 0.4760\norder1_late 0.4730\norder1_last 0.4700\norder2_end 0.0252\norder2_late 0.0250\norder2_last 0.0250\n"]
    lindex [run settling $path] 0
} -result 1

test linearity-levels "linearity with the eight mid levels alone fails" -body {
    set text ""
    for {set level 0} {$level < 8} {incr level} { append text "input$level [expr {0.05 + $level * 0.9 / 7}]\nout$level [expr {0.05 + $level * 0.9 / 7}]\nfull_scale$level 1\n" }
    lindex [run linearity [write_samples linearity_short.dat $text]] 0
} -result 1
test linearity-gain "outputs over their own full scale: a doubled I_FS with doubled outputs is still straight" -body {
    set text ""
    for {set level 0} {$level < 12} {incr level} {
        set input [expr {$level / 11.0}]
        set scale [expr {$level % 2 ? 2e-05 : 1e-05}]
        append text "input$level $input\nout$level [expr {$input * $scale}]\nfull_scale$level $scale\n"
    }
    lassign [run linearity [write_samples linearity_gain.dat $text]] status output
    list $status [expr {[lindex [regexp -inline -line {^inl_pct = (\S+)$} $output] 1] < 1e-9}]
} -result {0 1}
test linearity-zero-scale "a level whose full scale reads zero fails" -body {
    set text ""
    for {set level 0} {$level < 12} {incr level} {
        set input [expr {$level / 11.0}]
        append text "input$level $input\nout$level [expr {$input * 1e-05}]\nfull_scale$level [expr {$level == 3 ? 0 : 1e-05}]\n"
    }
    lindex [run linearity [write_samples linearity_zero.dat $text]] 0
} -result 1
test linearity-straight "a straight channel has no INL" -body {
    set text ""
    for {set level 0} {$level < 12} {incr level} {
        set input [expr {$level / 11.0}]
        append text "input$level $input\nout$level [expr {$input * 1e-05 + 1e-07}]\nfull_scale$level 2e-05\n"
    }
    lassign [run linearity [write_samples linearity_straight.dat $text]] status output
    list $status [regexp -line {^inl_pct = [0-9.e-]+$} $output] [expr {[lindex [regexp -inline -line {^inl_pct = (\S+)$} $output] 1] < 1e-9}]
} -result {0 1 1}

test linearity-clipped-zero "a zero level held 3% up bends the fit over all twelve levels" -body {
    set text ""
    for {set level 0} {$level < 12} {incr level} {
        set input [expr {$level / 11.0}]
        set out [expr {$level == 0 ? 0.03e-05 : $input * 1e-05}]
        append text "input$level $input\nout$level $out\nfull_scale$level 1e-05\n"
    }
    lassign [run linearity [write_samples linearity_clipped.dat $text]] status output
    list $status [format %.4f [lindex [regexp -inline -line {^inl_pct = (\S+)$} $output] 1]]
} -result {0 2.1426}

test spread-known "lane 1 one percent high in mode 0, level in mode 1" -body {
    set text ""
    foreach lane {0 1 2 3} mode0 {8e-06 8.1e-06 8e-06 7.9e-06} mode1 {8e-06 8e-06 8e-06 8e-06} {
        append text "mode0_lane${lane}_out $mode0\nmode1_lane${lane}_out $mode1\n"
        append text "mode0_lane${lane}_full_scale 1e-05\nmode1_lane${lane}_full_scale 1e-05\n"
    }
    lassign [run spread [write_samples spread_known.dat $text]] status output
    list $status [regexp -line {^lane_dev_pct = 1.1547} $output] [regexp -line {^offset_only_dev_pct = 0$} $output] [regexp -line {^lane_max_diff_pct = 2$} $output]
} -result {0 1 1 1}
test spread-mode0 "a run without the offset-only frame prints the mode 0 figures alone" -body {
    set text ""
    foreach lane {0 1 2 3} mode0 {8e-06 8.1e-06 8e-06 7.9e-06} {
        append text "mode0_lane${lane}_out $mode0\nmode0_lane${lane}_full_scale 1e-05\n"
    }
    lassign [run spread [write_samples spread_mode0.dat $text]] status output
    list $status [regexp -line {^lane_max_diff_pct = 2$} $output] [regexp -line {^offset_only} $output]
} -result {0 1 0}
test spread-mode1-partial "an offset-only frame missing a lane fails" -body {
    set text ""
    foreach lane {0 1 2 3} {
        append text "mode0_lane${lane}_out 8e-06\nmode0_lane${lane}_full_scale 1e-05\n"
    }
    append text "mode1_lane0_out 8e-06\nmode1_lane0_full_scale 1e-05\n"
    lindex [run spread [write_samples spread_partial.dat $text]] 0
} -result 1

cleanupTests
