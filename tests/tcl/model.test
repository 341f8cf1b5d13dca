package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl model_run.tcl]
namespace import karis::model::* karis::run::* karis::measure::read_samples
set cases [file join $root tests cases]
testConstraint iverilog [expr {[auto_execok iverilog] ne ""}]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-30)} }

# LEAST SQUARES
test squares-line "a line through exact points" -body {
    lassign [least_squares {{0 1 2 3} {1 1 1 1}} {1 3 5 7}] coefficients residual
    list [lmap c $coefficients {format %.9f $c}] [expr {$residual < 1e-12}]
} -result {{2.000000000 1.000000000} 1}
test squares-short "fewer points than coefficients fail" -body {
    least_squares {{0 1} {1 1} {0 0}} {1 2}
} -returnCodes error -match glob -result "*needs at least 3*"
test squares-singular "a regressor that repeats another fails" -body {
    least_squares {{0 1 2} {0 2 4}} {1 2 3}
} -returnCodes error -match glob -result "*singular*"
test polynomial-known "a quartic about 1.3 V comes back, with its value and slope" -body {
    set wanted {1.5e-4 4e-4 2e-5 -2.4e-4 1e-4}
    set xs {}
    for {set n 0} {$n <= 20} {incr n} { lappend xs [expr {1.0 + 0.025 * $n}] }
    set ys [lmap x $xs {polynomial_value $wanted $x 1.3}]
    lassign [polynomial_fit $xs $ys 4 1.3] coefficients
    list [lmap c $coefficients w $wanted {near $c $w 1e-6}] \
        [format %.6e [polynomial_value $wanted 1.5 1.3]] [format %.6e [polynomial_slope $wanted 1.5 1.3]]
} -result {{1 1 1 1 1} 2.290400e-04 3.824000e-04}

# READOUT AND CONVEYOR
proc readout_samples {} {
    set samples [dict create vy 0.54]
    foreach lane {0 1 2 3} {
        set coefficients [list [expr {1.5e-4 + 1e-6 * $lane}] [expr {4e-4 - 1e-5 * $lane}] 2e-5 -2.4e-4 1e-4]
        dict set samples lane${lane}_points 27
        for {set n 0} {$n < 27} {incr n} {
            set v [expr {1.0 + 0.02 * $n}]
            set line [polynomial_value $coefficients $v 1.3]
            dict set samples lane${lane}_v$n $v
            dict set samples lane${lane}_line$n $line
            dict set samples lane${lane}_z$n [expr {0.1 * $line - 2e-7}]
        }
    }
    return $samples
}
test readout-known "each lane's own polynomial" -body {
    set readout [fit_readout [readout_samples]]
    list [near [lindex [dict get $readout lane2] 0] 1.52e-4 1e-6] [near [lindex [dict get $readout lane2] 1] 3.8e-4 1e-6] \
        [expr {[dict get $readout residual_share] < 1e-9}]
} -result {1 1 1}
test conveyor-known "Z = X/10 less 0.2 uA" -body {
    set conveyor [fit_conveyor [readout_samples]]
    list [near [dict get $conveyor gain] 0.1 1e-9] [near [dict get $conveyor offset] -2e-7 1e-6]
} -result {1 1}
test conveyor-reversed "a Z that falls as the line current rises fails" -body {
    set samples [readout_samples]
    foreach key [dict keys $samples lane*_z*] { dict set samples $key [expr {-[dict get $samples $key]}] }
    fit_conveyor $samples
} -returnCodes error -match glob -result "*does not follow*"
test readout-falling "a readout whose current falls with the node fails" -body {
    set samples [readout_samples]
    foreach key [dict keys $samples lane1_line*] { dict set samples $key [expr {-[dict get $samples $key]}] }
    fit_readout $samples
} -returnCodes error -match glob -result "*lane 1*does not rise*"
test readout-missing "a sweep with a point missing fails" -body {
    fit_readout [dict remove [readout_samples] lane3_z5]
} -returnCodes error -match glob -result "*lane3_z5 is missing*"

# LANES
test lanes-known "step, capacitance, dark current and switch resistances of typed nodes" -body {
    set lanes [fit_lanes [read_samples [file join $cases model_lane_known.dat]]]
    list [near [dict get $lanes 0,narrow,release_step] 250e-6 1e-9] \
        [near [dict get $lanes 0,narrow,capacitance] 1.125e-12 1e-9] \
        [near [dict get $lanes 1,narrow,capacitance] [expr {4.5e-13 / 0.38}] 1e-9] \
        [near [dict get $lanes 2,narrow,dark_current] 2.25e-11 1e-6] \
        [near [dict get $lanes 3,narrow,reference_level] 1.1001 1e-12] \
        [near [dict get $lanes 3,narrow,reference_resistance] 1000 1e-9] \
        [near [dict get $lanes 0,wide,reset_resistance] [expr {1600e-6 / 1.2e-6}] 1e-9] \
        [near [dict get $lanes 3,wide,capacitance] 4.5e-12 1e-9] \
        [near [dict get $lanes 3,wide,release_step] 130e-6 1e-9]
} -result {1 1 1 1 1 1 1 1 1}
test lanes-missing "a node with a level missing fails" -body {
    fit_lanes [read_samples [file join $cases model_lane_missing.dat]]
} -returnCodes error -match glob -result "*node5_lit_b_uv is missing*"
test lanes-garbled "a garbled line fails" -body {
    read_samples [file join $cases model_lane_garbled.dat]
} -returnCodes error -match glob -result "*expected 'name value'*"
test lanes-rising "a lit node that does not fall fails" -body {
    set samples [read_samples [file join $cases model_lane_known.dat]]
    dict set samples node6_lit_b_uv 0
    fit_lanes $samples
} -returnCodes error -match glob -result "*lane 2, wide range*did not fall*"

# MEMORIES
# Gates at 10 mV/uA, injection, B's bow and lag of known form; the fit must give them
# back. The written levels are line currents, ten times Z plus 2 uA.
proc memory_samples {lag_terms} {
    set integration 1.5e-6
    lassign $lag_terms l0 l1 l2
    set a 25e-6
    set den 16e-6
    set samples [dict create slots 10 a_level [expr {($a + 2e-7) / 0.1}] a_late_level 1.02]
    set a_late [expr {0.1 * 1.02 * ($a + 2e-7) / 0.1 - 2e-7}]
    set b_levels [lmap f {0.05 0.325 0.6 0.875 1.15} {expr {$f * $den}}]
    set c_levels [lmap f {1.0 0.97 1.0 0.98 1.0 1.02 1.0 1.03 1.0 1.0} {expr {$f * $den}}]
    foreach level {0 1 2 3 4} b $b_levels { dict set samples level${level}_b [expr {$b / 0.1}] }
    set a_injection 50e-9
    for {set slot 0} {$slot < 10} {incr slot} {
        set b [lindex $b_levels [expr {$slot / 2}]]
        set c [lindex $c_levels $slot]
        set b_stored [expr {$b + $a_injection}]
        set c_stored [expr {$c + $a_injection}]
        set b_injection [expr {-70e-9 - 0.002 * $b_stored}]
        set c_injection [expr {25e-9 - 0.004 * $c_stored}]
        if {$slot % 2 == 0} {
            set lag [expr {$l0 + $l1 * $b + $l2 * $b * $b}]
            set b_stored [expr {$b_stored - $lag * $b / $integration}]
        }
        set num [expr {0.998 * $b_stored - 2000 * $b_stored ** 2 - 60e-9 - 70e-9 - 0.002 * $b_stored}]
        dict set samples slot${slot}_c [expr {$c / 0.1}]
        dict set samples slot${slot}_sb_delay 3e-9
        dict set samples slot${slot}_num $num
        dict set samples slot${slot}_den [expr {0.999 * $c_stored + 15e-9 + $c_injection}]
        dict set samples slot${slot}_a_before [expr {0.8 + 1e4 * $a}]
        dict set samples slot${slot}_a_after [expr {0.8 + 1e4 * $a + 1e4 * $a_injection}]
        dict set samples slot${slot}_a_late [expr {0.8 + 1e4 * $a_late}]
        set b_plateau [expr {$b + $a_injection}]
        dict set samples slot${slot}_b_before [expr {1.1 - 1e4 * $b_plateau}]
        dict set samples slot${slot}_b_after [expr {1.1 - 1e4 * $b_plateau - 1e4 * $b_injection}]
        dict set samples slot${slot}_c_before [expr {1.1 - 1e4 * $c_stored}]
        dict set samples slot${slot}_c_after [expr {1.1 - 1e4 * $c_stored - 1e4 * $c_injection}]
    }
    return $samples
}
set conveyor {gain 0.1 offset -2e-7}
test memory-known "gain, offset and injection of each cell and B's lag from SB's arrival come back" -body {
    set memory [fit_memory [memory_samples {-9e-9 -5e-4 40}] $::conveyor]
    list [near [dict get $memory a injection] 50e-9 1e-6] [near [dict get $memory a gate_slope] 1e4 1e-6] \
        [near [dict get $memory b gain] 0.998 1e-6] [near [dict get $memory b bow] -2000 1e-4] \
        [near [dict get $memory b offset] -60e-9 1e-5] \
        [near [dict get $memory b injection] -70e-9 1e-5] [near [dict get $memory b injection_slope] -0.002 1e-5] \
        [near [dict get $memory c gain] 0.999 1e-6] [near [dict get $memory c offset] 15e-9 1e-4] \
        [near [dict get $memory c injection_slope] -0.004 1e-5] \
        [lmap value [dict get $memory lag] wanted {-6e-9 -5e-4 40} {near $value $wanted 1e-4}]
} -result {1 1 1 1 1 1 1 1 1 1 {1 1 1}}
test memory-lag-sign "B opening early gives a positive lag" -body {
    near [lindex [dict get [fit_memory [memory_samples {4e-9 0 0}] $::conveyor] lag] 0] 7e-9 1e-6
} -result 1
test memory-late-edge "an SB that arrives 300 ns late fails" -body {
    fit_memory [dict replace [memory_samples {0 0 0}] slot4_sb_delay 3e-7] $::conveyor
} -returnCodes error -match glob -result "*SB reaches the memories*"
test memory-slots "a run with other than ten slots fails" -body {
    fit_memory [dict replace [memory_samples {0 0 0}] slots 11] $::conveyor
} -returnCodes error -match glob -result "*11 slots*"
test memory-missing "a slot without its read-back fails" -body {
    fit_memory [dict remove [memory_samples {0 0 0}] slot7_den] $::conveyor
} -returnCodes error -match glob -result "*slot7_den is missing*"

# DIVIDER
proc divider_samples {gain exponent bow} {
    set samples [dict create points 61]
    for {set point 0} {$point < 61} {incr point} {
        set x [expr {0.02 * $point}]
        set unit 1.018e-5
        set out [expr {$unit * ($x > 0 ? $gain * $x ** $exponent + $bow * $x * (1 - $x) : 0)}]
        dict set samples point${point}_num [expr {$x * 16e-6}]
        dict set samples point${point}_den 16e-6
        dict set samples point${point}_out $out
        dict set samples point${point}_fs 1.0181e-5
        dict set samples point${point}_unit $unit
    }
    return $samples
}
test divider-known "gain, exponent and bow of a known transfer" -body {
    set divider [fit_divider [divider_samples 1.012 0.973 -0.007]]
    list [near [dict get $divider gain] 1.012 1e-5] [near [dict get $divider exponent] 0.973 1e-5] \
        [near [dict get $divider bow] -0.007 1e-3] [near [dict get $divider full_scale_current] 1.0181e-5 1e-9]
} -result {1 1 1 1}
test divider-share "the model's share at half scale and below zero" -body {
    set divider [dict create gain 1.0 exponent 1.0 bow 0.04 unit_current 1e-5 full_scale_current 2e-5]
    list [divider_share $divider 8e-6 16e-6] [divider_share $divider -1e-7 16e-6]
} -result {0.255 0.0}
test divider-negative-den "a DEN that is not positive fails" -body {
    fit_divider [dict replace [divider_samples 1 1 0] point3_den -1e-6]
} -returnCodes error -match glob -result "*must be positive*"

# AGREEMENT
test error-second "the worst difference in the second place" -body {
    lassign [max_error_pct {0.5 0.6} {0.5 0.59}] where error
    list $where [format %.3f $error]
} -result {1 1.000}
test error-first "the worst difference in the first place, model below" -body {
    lassign [max_error_pct {0.49 0.6} {0.5 0.599}] where error
    list $where [format %.3f $error]
} -result {0 1.000}
test error-count "unequal counts fail" -body {
    max_error_pct {0.5 0.6} {0.5}
} -returnCodes error -match glob -result "*2 model outputs against 1*"

# DECKS AND LEVELS
test deck-expand "an included cell and an element the deck redefines are dropped" -setup {
    set env(SIGNOFF_HEADER) /tmp/header.spice
    set env(SIGNOFF_NETLIST) /tmp/cells.spice
} -body {
    set text [expand_deck [file join $cases model_deck_top.spice] {karis_channel}]
    list [regexp {karis_channel} $text] [regexp -line {^vwide wide_source 0 1.8} $text] [regexp -line {^\+ ac 0} $text] \
        [regexp -line {^vwide wide_source 0 pwl} $text] [regexp -line {^vkept kept 0 0.5} $text] \
        [regexp -line {^\.include "/tmp/header.spice"} $text]
} -result {0 0 0 1 1 1}
test levels-known "the check levels: frame 0 repeats frame 1, frames 3 and 4 are wide" -body {
    set rows [level_table]
    list [llength $rows] [format %.5f [lindex $rows 4 1]] [format %.5f [lindex $rows 0 1]] \
        [lindex $rows 11 2] [lindex $rows 12 2] [format %.5f [lindex $rows 12 1]]
} -result {20 0.95000 0.95000 0 1 0.95000}

# MODEL UNDER THE SEQUENCER
# With ideal parameters the output is the light over full scale, range by range.
test model-ideal "the ideal model reads each slot's light" -constraints iverilog -body {
    set folder [makeDirectory model_ideal]
    set image [file join $folder karis_model_tb.vvp]
    compile_model [file join $cases model_ideal.params] $image
    set rows {}
    set channel [open [file join $cases model_ideal.stimulus] r]
    foreach line [split [string trim [read $channel]] \n] { lappend rows $line }
    close $channel
    lassign [run_model $image $rows ideal 0] shares ratios
    list [lmap share $shares {format %.6f $share}] [lmap ratio [lrange $ratios 8 end] {format %.6f $ratio}]
} -result {{0.500000 0.250000 1.000000 0.000000 0.500000 0.250000 1.000000 0.000000 0.500000 1.000000 0.250000 0.300000} {0.500000 1.000000 0.250000 0.300000}}
test model-missing-parameter "a parameter file without memory_b_lag_slope stops the model" -constraints iverilog -body {
    set folder [makeDirectory model_missing]
    set image [file join $folder karis_model_tb.vvp]
    compile_model [file join $cases model_missing.params] $image
    run_model $image {{0 0 0} {1 0 0} {2 0 0} {3 0 0}} missing 0
} -returnCodes error -match glob -result "*the model failed*"
test model-no-file "a parameter file that is not there stops the model" -constraints iverilog -body {
    set folder [makeDirectory model_no_file]
    set image [file join $folder karis_model_tb.vvp]
    compile_model /nonexistent/model.params $image
    run_model $image {{0 0 0} {1 0 0} {2 0 0} {3 0 0}} no_file 0
} -returnCodes error -match glob -result "*the model failed*"

cleanupTests
