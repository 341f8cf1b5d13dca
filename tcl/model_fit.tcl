# Parameters of the KARIS real-number model, fitted from the samples of the model_* block runs.

source [file join [file dirname [file normalize [info script]]] karis_measure.tcl]

namespace eval karis::model {
    namespace import ::karis::measure::read_samples ::karis::measure::require ::karis::measure::worst
    namespace import ::karis::measure::inl_pct
    namespace export least_squares polynomial_fit polynomial_value polynomial_slope \
        fit_readout fit_conveyor fit_lanes fit_memory fit_divider divider_share \
        write_parameters read_parameters max_error_pct

    variable lanes {0 1 2 3}
    variable ranges {narrow wide}
    variable readout_center 1.3
    variable readout_degree 4
    # Every stored difference of B is reached in 1.5 us, from the release to B's opening.
    variable integration 1.5e-6
}

# LINEAR ALGEBRA

# Least squares over columns of regressors: returns the coefficients and the largest
# absolute residual. Normal equations are solved by elimination with partial pivoting.
proc karis::model::least_squares {columns ys} {
    set count [llength $ys]
    set width [llength $columns]
    if {$width == 0 || $count < $width} {
        error "a fit of $width coefficients needs at least $width points, got $count"
    }
    foreach column $columns {
        if {[llength $column] != $count} {
            error "a regressor has [llength $column] values for $count points"
        }
    }
    for {set i 0} {$i < $width} {incr i} {
        set row {}
        for {set j 0} {$j < $width} {incr j} {
            set sum 0.0
            foreach a [lindex $columns $i] b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach a [lindex $columns $i] y $ys {
            set sum [expr {$sum + $a * $y}]
        }
        lappend row $sum
        lappend matrix $row
    }
    for {set i 0} {$i < $width} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $width} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-300} {
            error "the fit is singular: regressor $i adds nothing"
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set k 0} {$k < $width} {incr k} {
            if {$k == $i} continue
            set factor [expr {[lindex $matrix $k $i] / [lindex $matrix $i $i]}]
            for {set j $i} {$j <= $width} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < $width} {incr i} {
        lappend coefficients [expr {[lindex $matrix $i $width] / [lindex $matrix $i $i]}]
    }
    set largest 0.0
    for {set n 0} {$n < $count} {incr n} {
        set fitted 0.0
        foreach coefficient $coefficients column $columns {
            set fitted [expr {$fitted + $coefficient * [lindex $column $n]}]
        }
        set residual [expr {abs([lindex $ys $n] - $fitted)}]
        if {$residual > $largest} {
            set largest $residual
        }
    }
    return [list $coefficients $largest]
}

# Coefficients of sum c_k (x - center)^k, lowest order first, and the largest residual.
proc karis::model::polynomial_fit {xs ys degree center} {
    set columns {}
    for {set k 0} {$k <= $degree} {incr k} {
        lappend columns [lmap x $xs {expr {($x - $center) ** $k}}]
    }
    return [least_squares $columns $ys]
}

proc karis::model::polynomial_value {coefficients x center} {
    set value 0.0
    set power 1.0
    foreach coefficient $coefficients {
        set value [expr {$value + $coefficient * $power}]
        set power [expr {$power * ($x - $center)}]
    }
    return $value
}

proc karis::model::polynomial_slope {coefficients x center} {
    set value 0.0
    set power 1.0
    set order 0
    foreach coefficient $coefficients {
        if {$order > 0} {
            set value [expr {$value + $order * $coefficient * $power}]
            set power [expr {$power * ($x - $center)}]
        }
        incr order
    }
    return $value
}

# READOUT AND CONVEYOR

proc karis::model::sweep {samples lane} {
    lassign [require $samples lane${lane}_points] points
    set voltages {}
    set lines {}
    set zs {}
    for {set point 0} {$point < $points} {incr point} {
        lassign [require $samples lane${lane}_v$point lane${lane}_line$point lane${lane}_z$point] voltage line z
        lappend voltages $voltage
        lappend lines $line
        lappend zs $z
    }
    if {$points < 10} {
        error "lane $lane has a sweep of $points points"
    }
    return [list $voltages $lines $zs]
}

# The line current of each lane against its node voltage. Returns a dict with the
# coefficients per lane and the worst residual over the lanes' full swings.
proc karis::model::fit_readout {samples} {
    variable lanes
    variable readout_center
    variable readout_degree
    set result [dict create center $readout_center]
    set residuals {}
    foreach lane $lanes {
        lassign [sweep $samples $lane] voltages lines
        lassign [polynomial_fit $voltages $lines $readout_degree $readout_center] coefficients residual
        if {[lindex $coefficients 1] <= 0} {
            error "lane $lane: the readout current does not rise with the node voltage"
        }
        dict set result lane$lane $coefficients
        set swing [expr {[polynomial_value $coefficients 1.5 $readout_center] - [polynomial_value $coefficients 1.1 $readout_center]}]
        lappend residuals [expr {$residual / $swing}]
    }
    dict set result residual_share [lindex [worst $residuals] 1]
    return $result
}

# Z against the line current over every lane's sweep
proc karis::model::fit_conveyor {samples} {
    variable lanes
    set lines {}
    set zs {}
    foreach lane $lanes {
        lassign [sweep $samples $lane] voltages lane_lines lane_zs
        lappend lines {*}$lane_lines
        lappend zs {*}$lane_zs
    }
    set ones [lmap line $lines {expr {1.0}}]
    lassign [least_squares [list $lines $ones] $zs] coefficients residual
    lassign $coefficients gain offset
    if {$gain <= 0} {
        error "the conveyor's Z does not follow its line current (gain $gain)"
    }

    return [dict create gain $gain offset $offset residual $residual]
}

# LANES

# Node 0 to 3 are lanes 0 to 3 on the narrow range, nodes 4 to 7 the same on the wide
# one. Levels are in uV from 1.5 V. Returns a dict keyed lane,range,field.
proc karis::model::fit_lanes {samples} {
    variable lanes
    variable ranges
    variable integration
    set result [dict create]
    foreach range $ranges offset {0 4} {
        lassign [require $samples ${range}_photo] photo
        if {$photo <= 0} {
            error "the $range lanes were lit with $photo A"
        }
        foreach lane $lanes {
            set node [expr {$lane + $offset}]
            set levels {}
            foreach name {dark_reset dark_release dark_b dark_reference lit_reset lit_b lit_reference} {
                lassign [require $samples node${node}_${name}_uv] microvolts
                lappend levels [expr {1.5 + $microvolts * 1e-6}]
            }
            lassign $levels dark_reset dark_release dark_b dark_reference lit_reset lit_b lit_reference
            set step [expr {$dark_release - $dark_reset}]
            # The dark node drifts from 50 ns after the release to B's opening.
            set drift [expr {($dark_release - $dark_b) * $integration / ($integration - 50e-9)}]
            set swing [expr {$lit_reset + $step - $lit_b - $drift}]
            if {$swing <= 0} {
                error "lane $lane, $range range: the lit node did not fall ($swing V)"
            }
            set capacitance [expr {$photo * $integration / $swing}]
            set reference_drop [expr {$dark_reference - $lit_reference}]
            dict set result $lane,$range,reset_level $dark_reset
            dict set result $lane,$range,release_step $step
            dict set result $lane,$range,capacitance $capacitance
            dict set result $lane,$range,dark_current [expr {$drift * $capacitance / $integration}]
            dict set result $lane,$range,reset_resistance [expr {($dark_reset - $lit_reset) / $photo}]
            dict set result $lane,$range,reference_level $dark_reference
            dict set result $lane,$range,reference_resistance [expr {$reference_drop / $photo}]
        }
    }
    return $result
}

# MEMORIES

proc karis::model::line {xs ys what} {
    set ones [lmap x $xs {expr {1.0}}]
    lassign [least_squares [list $xs $ones] $ys] coefficients residual
    if {[lindex $coefficients 0] == 0} {
        error "$what does not move"
    }
    return [list {*}$coefficients $residual]
}

# Slots 0 to 9: slot 2j is the ramp of level j and slot 2j+1 its plateau. The written
# line currents are taken to Z by the conveyor's static transfer, so what the conveyor
# does at the memories' own input voltages is the memories' here. A held gate's step at
# the opening, over the tracked gate's slope against the stored value, is that cell's
# charge injection in current. What the read-back keeps beyond injection is the cell's
# static gain and offset. The ramp reads B's lag.
proc karis::model::fit_memory {samples conveyor} {
    variable integration
    set z_gain [dict get $conveyor gain]
    set z_offset [dict get $conveyor offset]
    set slots 10
    lassign [require $samples slots a_level a_late_level] given a_level late_factor
    if {$given != $slots} {
        error "the memory run has $given slots, not $slots"
    }
    set a [expr {$z_gain * $a_level + $z_offset}]
    set a_late [expr {$z_gain * $late_factor * $a_level + $z_offset}]
    for {set slot 0} {$slot < $slots} {incr slot} {
        set level [expr {$slot / 2}]
        lassign [require $samples level${level}_b slot${slot}_c slot${slot}_num slot${slot}_den slot${slot}_a_late] b c num den late
        foreach cell {a b c} {
            lassign [require $samples slot${slot}_${cell}_before slot${slot}_${cell}_after] before after
            dict set gates $cell before $slot $before
            dict set gates $cell step $slot [expr {$after - $before}]
        }
        dict set gates a late $slot $late
        lappend sb_delays [lindex [require $samples slot${slot}_sb_delay] 0]
        dict set written $slot [list $a [expr {$z_gain * $b}] [expr {$z_gain * $c}] $num $den]
    }

    # A: its gate against the two levels it tracks in every slot
    set slopes {}
    set steps {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend slopes [expr {([dict get $gates a late $slot] - [dict get $gates a before $slot]) / ($a_late - $a)}]
        lappend steps [dict get $gates a step $slot]
    }
    set a_gate_slope [expr {[tcl::mathop::+ {*}$slopes] / double($slots)}]
    if {$a_gate_slope <= 0} {
        error "A's gate does not rise with the current it tracks"
    }
    set a_injection [expr {[tcl::mathop::+ {*}$steps] / double($slots) / $a_gate_slope}]

    # B on the plateaus, C on every slot, each from A's held value
    foreach cell {b c} index {1 2} read {3 4} slot_list [list {1 3 5 7 9} {0 1 2 3 4 5 6 7 8 9}] {
        set stored {}
        set befores {}
        set readings {}
        foreach slot $slot_list {
            set difference [lindex [dict get $written $slot] $index]
            lappend stored [expr {$difference + $a_injection}]
            lappend befores [dict get $gates $cell before $slot]
            lappend readings [lindex [dict get $written $slot] $read]
        }
        lassign [line $stored $befores "[string toupper $cell]'s gate"] gate_slope
        set injections [lmap slot $slot_list {expr {[dict get $gates $cell step $slot] / $gate_slope}}]
        lassign [line $stored $injections "[string toupper $cell]'s injection"] injection_slope injection
        set statics [lmap reading $readings value $stored {
            expr {$reading - $injection - $injection_slope * $value}
        }]
        # B's stored range reaches from zero to 115%, where its read-back bows; C's stays
        # near full scale, where a line describes it.
        set ones [lmap value $stored {expr {1.0}}]
        if {$cell eq "b"} {
            set squares [lmap value $stored {expr {$value * $value}}]
            lassign [least_squares [list $stored $squares $ones] $statics] coefficients residual
            lassign $coefficients gain bow offset
        } else {
            lassign [least_squares [list $stored $ones] $statics] coefficients residual
            lassign $coefficients gain offset
            set bow 0.0
        }
        if {$gain <= 0} {
            error "[string toupper $cell]'s read-back does not follow what it stores"
        }
        dict set result $cell [dict create gain $gain bow $bow offset $offset injection $injection \
            injection_slope $injection_slope residual $residual]
    }

    # B's lag: the ramp against the plateau at the same level, each taken back through B's
    # transfer to the value it stored. Fitted to that difference itself, lag times slope,
    # so that the small levels weigh as little as their error.
    set b [dict get $result b]
    set differences {}
    set columns {{} {} {}}
    for {set level 0} {$level < 5} {incr level} {
        set ramp [lindex [dict get $written [expr {2 * $level}]] 3]
        set plateau [lindex [dict get $written [expr {2 * $level + 1}]] 3]
        set difference [lindex [dict get $written [expr {2 * $level}]] 1]
        set slope [expr {$difference / $integration}]
        # A lag of tau stores the ramp's value tau earlier, lower by tau times the slope.
        lappend differences [expr {[memory_inverse $b $plateau] - [memory_inverse $b $ramp]}]
        for {set order 0} {$order < 3} {incr order} {
            lset columns $order end+1 [expr {$slope * $difference ** $order}]
        }
    }
    lassign [least_squares $columns $differences] lag lag_residual
    set sb_delay [expr {[tcl::mathop::+ {*}$sb_delays] / double($slots)}]
    if {$sb_delay < 0 || $sb_delay > 20e-9} {
        error "SB reaches the memories [format %.3g $sb_delay] s after the clock edge"
    }
    lset lag 0 [expr {[lindex $lag 0] + $sb_delay}]
    dict set result sb_delay $sb_delay
    dict set result lag $lag
    dict set result lag_residual $lag_residual
    dict set result a [dict create injection $a_injection gate_slope $a_gate_slope]
    return $result
}

# The value a cell stored, from what it reads back: Newton steps on its quadratic transfer
proc karis::model::memory_inverse {cell reading} {
    dict with cell {
        set slope [expr {$gain + $injection_slope}]
        set value [expr {($reading - $offset - $injection) / $slope}]
        for {set step 0} {$step < 4} {incr step} {
            set error [expr {$slope * $value + $bow * $value * $value + $offset + $injection - $reading}]
            set value [expr {$value - $error / ($slope + 2.0 * $bow * $value)}]
        }
    }
    return $value
}

# DIVIDER

# The output over UNIT as gain x^exponent + bow x (1 - x), x = NUM/DEN. The exponent
# stands for the two pairs' different slope factors; for each exponent gain and bow
# are a linear fit, and the exponent is searched for the least squares.
proc karis::model::divider_fit_at {xs ys exponent} {
    set powers [lmap x $xs {expr {$x ** $exponent}}]
    set bows [lmap x $xs {expr {$x * (1.0 - $x)}}]
    lassign [least_squares [list $powers $bows] $ys] coefficients residual
    set squares 0.0
    foreach x $xs y $ys p $powers q $bows {
        set squares [expr {$squares + ($y - [lindex $coefficients 0] * $p - [lindex $coefficients 1] * $q) ** 2}]
    }
    return [list $coefficients $residual $squares]
}

proc karis::model::fit_divider {samples} {
    lassign [require $samples points] points
    set xs {}
    set ys {}
    set ratios {}
    set full_scales {}
    set units {}
    for {set point 0} {$point < $points} {incr point} {
        lassign [require $samples point${point}_num point${point}_den point${point}_out point${point}_fs point${point}_unit] num den out fs unit
        if {$den <= 0 || $unit <= 0 || $fs <= 0} {
            error "divider point $point: DEN $den, UNIT $unit, FS $fs must be positive"
        }
        lappend units $unit
        lappend full_scales $fs
        set x [expr {$num / $den}]
        # Below 0.2% the output sits under the divider's own offset, which the fit leaves out.
        if {$x < 0.002} continue
        lappend xs $x
        lappend ys [expr {$out / $unit}]
    }
    if {[llength $xs] < 5} {
        error "the divider sweep has [llength $xs] points above 0.2%"
    }
    set unit [expr {[tcl::mathop::+ {*}$units] / double([llength $units])}]
    set full_scale [expr {[tcl::mathop::+ {*}$full_scales] / double([llength $full_scales])}]

    # Golden-section search of the exponent between 0.8 and 1.2
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low 0.8
    set high 1.2
    for {set n 0} {$n < 60} {incr n} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [divider_fit_at $xs $ys $left] 2] < [lindex [divider_fit_at $xs $ys $right] 2]} {
            set high $right
        } else {
            set low $left
        }
    }
    set exponent [expr {($low + $high) / 2.0}]
    if {$exponent < 0.81 || $exponent > 1.19} {
        error "the divider's exponent ran to the end of its search ($exponent)"
    }
    lassign [divider_fit_at $xs $ys $exponent] coefficients residual
    lassign $coefficients gain bow
    return [dict create gain $gain exponent $exponent bow $bow unit_current $unit \
        full_scale_current $full_scale residual $residual]
}

# The model's divider, as karis_model.sv computes it
proc karis::model::divider_share {divider num den} {
    if {$den <= 0} {
        error "DEN $den is not positive"
    }
    set x [expr {$num / $den}]
    if {$x <= 0} {
        return 0.0
    }
    dict with divider {
        return [expr {$unit_current / $full_scale_current * ($gain * $x ** $exponent + $bow * $x * (1.0 - $x))}]
    }
}

# PARAMETER FILE

proc karis::model::write_parameters {path readout conveyor lanes memory divider} {
    variable ranges
    set lines {}
    foreach key [lsort [dict keys $lanes]] {
        lassign [split $key ,] lane range field
        lappend lines [format "lane%s_%s_%s %.10g" $lane $range $field [dict get $lanes $key]]
    }
    lappend lines [format "readout_center %.10g" [dict get $readout center]]
    foreach lane $::karis::model::lanes {
        set order 0
        foreach coefficient [dict get $readout lane$lane] {
            lappend lines [format "lane%s_readout_c%d %.10g" $lane $order $coefficient]
            incr order
        }
    }
    foreach field {gain offset} {
        lappend lines [format "conveyor_%s %.10g" $field [dict get $conveyor $field]]
    }
    lappend lines [format "memory_a_injection %.10g" [dict get $memory a injection]]
    foreach cell {b c} {
        foreach field {gain offset injection injection_slope} {
            lappend lines [format "memory_%s_%s %.10g" $cell $field [dict get $memory $cell $field]]
        }
    }
    lappend lines [format "memory_b_bow %.10g" [dict get $memory b bow]]
    foreach field {lag lag_slope lag_curvature} value [dict get $memory lag] {
        lappend lines [format "memory_b_%s %.10g" $field $value]
    }
    foreach field {gain exponent bow unit_current full_scale_current} {
        lappend lines [format "divider_%s %.10g" $field [dict get $divider $field]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $lines]
}

proc karis::model::read_parameters {path} {
    return [read_samples $path]
}

# AGREEMENT

# Worst |model - transistors| over full scale, in percent, with the index where it is.
proc karis::model::max_error_pct {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model outputs against [llength $transistors] from the transistors"
    }
    set errors [lmap a $model b $transistors {expr {abs($a - $b) * 100.0}}]
    return [worst $errors]
}
