# Figures of the KARIS channel benches, from the samples that the decks write.

namespace eval karis::measure {
    namespace export read_samples require share node_ratio lane_errors worst fit_line inl_pct lane_deviation max_difference settled_value
}

# READING

# A samples file holds one "name value" pair a line. Anything else is an error,
# so a deck that stopped early or printed a failed measure can't pass as a figure.
proc karis::measure::read_samples {path} {
    if {![file readable $path]} {
        error "no samples file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "$path:$number: expected 'name value', got '$line'"
        }
        lassign $line name value
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: $name has no finite value ('$value')"
        }
        if {[dict exists $samples $name]} {
            error "$path:$number: $name is given twice"
        }
        dict set samples $name $value
    }
    if {[dict size $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

proc karis::measure::require {samples args} {
    set values {}
    foreach name $args {
        if {![dict exists $samples $name]} {
            error "sample $name is missing"
        }
        lappend values [dict get $samples $name]
    }
    return $values
}

# RATIOS

# An output as a share of the full-scale current read with it.
proc karis::measure::share {out full_scale what} {
    if {$full_scale <= 0} {
        error "full-scale current $full_scale of $what is not positive"
    }
    return [expr {$out / $full_scale}]
}

# The node ratio that the channel must reproduce: the integrated swing over the
# reference swing, both from the reset level.
proc karis::measure::node_ratio {reset signal reference} {
    set span [expr {$reset - $reference}]
    if {$span <= 0} {
        error "reference level $reference is not below reset level $reset"
    }
    return [expr {($reset - $signal) / $span}]
}

# Per lane, |I_OUT/I_FS - node ratio| in % of full scale. I_FS is read at the same
# instant as each lane's output.
proc karis::measure::lane_errors {samples lanes} {
    set errors {}
    foreach lane $lanes {
        lassign [require $samples lane${lane}_reset lane${lane}_signal lane${lane}_reference lane${lane}_out lane${lane}_full_scale] reset signal reference out full_scale
        set ratio [node_ratio $reset $signal $reference]
        lappend errors [expr {abs([share $out $full_scale "lane $lane"] - $ratio) * 100.0}]
    }
    return $errors
}

# Index and value of the largest entry.
proc karis::measure::worst {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the worst of"
    }
    set index 0
    set largest [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > $largest} {
            set largest [lindex $values $i]
            set index $i
        }
    }
    return [list $index $largest]
}

# LINEARITY

proc karis::measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a line fit needs three or more pairs, got $count inputs and [llength $ys] outputs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant == 0} {
        error "the inputs are all equal"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# Largest distance from the best-fit line, in % of the fitted output span
# over the input full scale.
proc karis::measure::inl_pct {xs ys full_scale_input} {
    lassign [fit_line $xs $ys] slope intercept
    set span [expr {$slope * $full_scale_input}]
    if {$span <= 0} {
        error "the output falls as the input rises (slope $slope)"
    }
    set largest 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($slope * $x + $intercept))}]
        if {$residual > $largest} {
            set largest $residual
        }
    }
    return [expr {$largest / $span * 100.0}]
}

# SPREAD

# One lane against the mean of all, scaled by sqrt(n/(n-1)) so that its spread
# over samples estimates the lane-to-lane sigma. Values are shares of full scale.
proc karis::measure::lane_deviation {values index} {
    set count [llength $values]
    if {$count < 2 || $index < 0 || $index >= $count} {
        error "lane $index is not among $count lanes"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    return [expr {([lindex $values $index] - $mean) * sqrt($count / ($count - 1.0)) * 100.0}]
}

proc karis::measure::max_difference {values} {
    if {[llength $values] < 2} {
        error "a difference needs two or more lanes"
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) * 100.0}]
}

# SETTLING

# The held memories droop after the output phase, so the settled output is the line
# through two later readings taken back to the end of the phase. Returns that value
# and the droop in A/s. Times are after the end of the phase.
proc karis::measure::settled_value {end late last late_after last_after} {
    if {$late_after <= 0 || $last_after <= $late_after} {
        error "readings at $late_after s and $last_after s are not after the phase and in order"
    }
    set slope [expr {($last - $late) / ($last_after - $late_after)}]
    return [list [expr {$last - $slope * $last_after}] $slope]
}
