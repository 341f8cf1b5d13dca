#!/usr/bin/env tclsh
# Usage: model_bench.tcl, as signoff's command bench "model", in SIGNOFF_DIR.
# SIGNOFF_TRANSISTORS=0 leaves out the whole-channel run and its max_error_pct.

source [file join [file dirname [file normalize [info script]]] model_run.tcl]
namespace import karis::model::* karis::run::* karis::measure::inl_pct karis::measure::require \
    karis::measure::fit_line karis::measure::worst

set cells {karis_lane karis_conveyor karis_memories karis_divider karis_bias karis_channel}
set narrow_scale 0.30e-6
set wide_scale 1.21e-6

proc print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc report {line} {
    puts $::report $line
    flush $::report
}

# The Z levels that the memories and the divider see in the channel: A's reset level and
# C's difference, each lane without light, averaged over the lanes.
proc channel_levels {readout conveyor lanes} {
    set resets {}
    set differences {}
    foreach lane $::karis::model::lanes {
        set coefficients [dict get $readout lane$lane]
        set center [dict get $readout center]
        set z_reset [expr {[dict get $conveyor gain] * [polynomial_value $coefficients [dict get $lanes $lane,narrow,reset_level] $center] + [dict get $conveyor offset]}]
        set z_reference [expr {[dict get $conveyor gain] * [polynomial_value $coefficients [dict get $lanes $lane,narrow,reference_level] $center] + [dict get $conveyor offset]}]
        lappend resets $z_reset
        lappend differences [expr {$z_reset - $z_reference}]
    }
    return [list [expr {[tcl::mathop::+ {*}$resets] / 4.0}] [expr {[tcl::mathop::+ {*}$differences] / 4.0}]]
}

proc main {} {
    global cells narrow_scale wide_scale
    set folder [setting SIGNOFF_DIR]
    set transistors [setting SIGNOFF_TRANSISTORS 1]
    set ::report [open [file join $folder model_report.txt] w]
    report "corner [setting SIGNOFF_CORNER] seed [setting SIGNOFF_SEED none]"

    # BLOCK RUNS AND FITS
    lassign [simulate model_readout {} $cells] samples seconds
    report "model_readout: $seconds s"
    set readout [fit_readout $samples]
    set conveyor [fit_conveyor $samples]
    lassign [require $samples vy] vy
    report "readout residual [format %.3g [dict get $readout residual_share]] of the swing, conveyor $conveyor"

    lassign [simulate model_lane [list vy $vy narrow_photo $narrow_scale wide_photo $wide_scale] $cells] samples seconds
    report "model_lane: $seconds s"
    set lanes [fit_lanes $samples]

    lassign [channel_levels $readout $conveyor $lanes] z_reset den_level
    set x_reset [expr {($z_reset - [dict get $conveyor offset]) / [dict get $conveyor gain]}]
    set x_den [expr {$den_level / [dict get $conveyor gain]}]
    lassign [simulate model_memory [list x_rst $x_reset x_den $x_den] $cells] samples seconds
    report "model_memory: $seconds s, x_rst $x_reset, x_den $x_den"
    set memory [fit_memory $samples $conveyor]
    report "memory $memory"

    # The divider runs at the DEN that C delivers in the channel.
    set c [dict get $memory c]
    set a [dict get $memory a]
    set stored [expr {$den_level + [dict get $a injection]}]
    set den_read [expr {([dict get $c gain] + [dict get $c injection_slope]) * $stored + [dict get $c offset] + [dict get $c injection]}]
    lassign [simulate model_divider [list den_level $den_read] $cells] samples seconds
    report "model_divider: $seconds s, den_level $den_read"
    set divider [fit_divider $samples]
    report "divider $divider"

    set parameters [file join $folder model.params]
    write_parameters $parameters $readout $conveyor $lanes $memory $divider

    # MODEL UNDER THE SEQUENCER
    set image [file join $folder icarus karis_model_tb.vvp]
    file mkdir [file dirname $image]
    compile_model $parameters $image
    set rows [level_table]
    lassign [run_model $image [stimulus $rows $narrow_scale $wide_scale] check 0] model

    # 64 levels from 5% to 95% on each range, after a frame that warms the memories up
    set inputs {}
    for {set level 0} {$level < 64} {incr level} {
        lappend inputs [expr {0.05 + 0.9 * $level / 63.0}]
    }
    set function_errors {}
    foreach wide {0 1} name {narrow wide} {
        set levels [lmap slot {0 1 2 3} {list $slot 0.05 $wide}]
        foreach input $inputs {
            lappend levels [list [llength $levels] $input $wide]
        }
        lassign [run_model $image [stimulus $levels $narrow_scale $wide_scale] levels_$name 0] shares ratios
        set shares [lrange $shares 4 end]
        set ratios [lrange $ratios 4 end]
        dict set linear $name [fit_line $inputs $shares]
        dict set inl $name [inl_pct $inputs $shares 1.0]
        lappend function_errors [lindex [max_error_pct $shares $ratios] 1]
        report "$name range, 64 levels: INL [format %.4f [dict get $inl $name]]%, best-fit line [dict get $linear $name]"
    }

    # TRANSISTORS AT THE SAME LEVELS
    if {$transistors} {
        set overrides {}
        foreach row [lrange $rows 4 end] {
            lassign $row slot level wide
            set frame [expr {$slot / 4}]
            lappend overrides p[expr {$slot % 4}]_$frame [expr {$level * ($wide ? $wide_scale : $narrow_scale)}]
        }
        lassign [simulate model_channel $overrides [concat $cells sky130_fd_sc_hd__buf_2]] samples seconds
        report "model_channel: $seconds s"
        set measured {}
        foreach row [lrange $rows 4 end] {
            lassign $row slot
            lassign [require $samples slot${slot}_out slot${slot}_full_scale] out full_scale
            if {$full_scale <= 0} {
                error "slot $slot: full-scale current $full_scale"
            }
            lappend measured [expr {$out / $full_scale}]
        }
        set compared [lrange $model 4 end]
        foreach row [lrange $rows 4 end] a $compared b $measured {
            lassign $row slot level wide
            report [format "slot %2d %s %6.2f%%  model %.6f  transistors %.6f  difference %+.4f%%" $slot [expr {$wide ? "wide" : "narrow"}] [expr {$level * 100}] $a $b [expr {($a - $b) * 100}]]
        }
        lassign [max_error_pct [lrange $compared 0 7] [lrange $measured 0 7]] where narrow_error
        lassign [max_error_pct [lrange $compared 8 15] [lrange $measured 8 15]] where wide_error
        lassign [max_error_pct $compared $measured] where max_error
        print max_error_pct $max_error
        print narrow_error_pct $narrow_error
        print wide_error_pct $wide_error
    }
    print inl_pct [dict get $inl wide]
    print narrow_inl_pct [dict get $inl narrow]
    print error_pct [lindex [worst $function_errors] 1]
    print offset_pct [expr {[lindex [dict get $linear narrow] 1] * 100.0}]
    close $::report
}

if {[catch {main} message]} {
    puts stderr "model bench: $message"
    exit 1
}
