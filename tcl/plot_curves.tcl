#!/usr/bin/env tclsh
# Usage: plot_curves.tcl transfer|spread|settling SPEC_FOLDER PNG. Plots the datasheet's curves
# from the bench folders of one sign-off run (SPEC_FOLDER is its spec/ folder).

source [file join [file dirname [file normalize [info script]]] karis_measure.tcl]
namespace import karis::measure::*

set corners {tt ss_cold ff_hot}

# TRANSFER POINTS
# Wide range from the linearity bench, narrow range from the two frames (20 to 80%, and
# 0, 50, 100 and 115%). Each point is input, output share and distance from the range's
# best-fit line in % of the fitted span.
proc wide_points {folder} {
    set samples [read_samples [file join $folder linearity.dat]]
    set inputs {}
    set outputs {}
    for {set level 0} {[dict exists $samples input$level]} {incr level} {
        lassign [require $samples input$level out$level full_scale$level] input out full_scale
        lappend inputs $input
        lappend outputs [share $out $full_scale "level $level"]
    }
    return [list $inputs $outputs]
}

proc narrow_points {folders} {
    set inputs {}
    set outputs {}
    foreach folder $folders {
        set samples [read_samples [file join $folder frame.dat]]
        foreach lane {0 1 2 3} {
            lassign [require $samples lane${lane}_level lane${lane}_out lane${lane}_full_scale] level out full_scale
            lappend inputs $level
            lappend outputs [share $out $full_scale "lane $lane"]
        }
    }
    return [list $inputs $outputs]
}

proc residuals {inputs outputs} {
    lassign [fit_line $inputs $outputs] slope intercept
    set points {}
    foreach x $inputs y $outputs {
        lappend points [list $x $y [expr {($y - ($slope * $x + $intercept)) / $slope * 100.0}]]
    }
    return [lsort -real -index 0 $points]
}

proc write_points {path points} {
    set channel [open $path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
}

proc gnuplot {lines} {
    if {[catch {exec gnuplot << [join $lines \n]} message]} {
        error "gnuplot failed: $message"
    }
}

proc transfer {spec png work} {
    set plots_out {}
    set plots_inl {}
    foreach corner $::corners {
        set wide [file join $work wide_$corner.txt]
        write_points $wide [residuals {*}[wide_points [file join $spec linearity $corner]]]
        set narrow [file join $work narrow_$corner.txt]
        write_points $narrow [residuals {*}[narrow_points [list [file join $spec frame $corner] [file join $spec frame ${corner}_extremes_1]]]]
        foreach {path range} [list $wide wide $narrow narrow] {
            lappend plots_out "'$path' using (\$1*100):(\$2*100) with linespoints title '$range, $corner'"
            lappend plots_inl "'$path' using (\$1*100):3 with linespoints title '$range, $corner'"
        }
    }
    gnuplot [list \
        "set terminal pngcairo noenhanced size 800,560 font ',10'" \
        "set output '$png'" \
        "set multiplot layout 2,1" \
        "set key left top" \
        "set grid" \
        "set ylabel 'I_OUT / I_FS (%)'" \
        "plot [join $plots_out {, }]" \
        "set key outside right" \
        "set xlabel 'input (% of nominal full scale)'" \
        "set ylabel 'distance from best-fit line (% FS)'" \
        "plot [join $plots_inl {, }]" \
        "unset multiplot"]
}

# SPREAD
# Lane 1 against the four-lane mean, seed by seed, with triple sampling (MODE 0) and with
# offset subtraction alone (MODE 1).
proc spread_points {folder} {
    set samples [read_samples [file join $folder spread.dat]]
    set figures {}
    foreach mode {0 1} {
        set ratios {}
        foreach lane {0 1 2 3} {
            lassign [require $samples mode${mode}_lane${lane}_out mode${mode}_lane${lane}_full_scale] out full_scale
            lappend ratios [share $out $full_scale "lane $lane in mode $mode"]
        }
        lappend figures [lane_deviation $ratios 1]
    }
    return $figures
}

proc spread {spec png work} {
    set plots {}
    foreach wide {0 1} range {narrow wide} {
        set folders [lsort -dictionary [glob -nocomplain -directory [file join $spec spread] tt_wide_${wide}_sample_*]]
        if {[llength $folders] == 0} {
            error "no mismatch samples of the $range range under $spec/spread"
        }
        set points {}
        foreach folder $folders {
            regexp {sample_(\d+)$} $folder -> seed
            lappend points [list $seed {*}[spread_points $folder]]
        }
        set path [file join $work spread_$range.txt]
        write_points $path $points
        lappend plots "'$path' using 1:2 with linespoints title 'triple sampling, $range'"
        lappend plots "'$path' using 1:3 with linespoints title 'offset subtraction alone, $range'"
    }
    gnuplot [list \
        "set terminal pngcairo noenhanced size 800,400 font ',10'" \
        "set output '$png'" \
        "set grid" \
        "set key below" \
        "set xlabel 'mismatch seed'" \
        "set ylabel 'lane 1 against the mean (% FS)'" \
        "plot [join $plots {, }]"]
}

# SETTLING
proc settling {spec png work} {
    set plots {}
    foreach corner $::corners {
        foreach order {1 2} {
            set wave [file join $spec settling $corner settling_wave$order.txt]
            if {![file readable $wave]} {
                error "no output wave $wave"
            }
            lappend plots "'$wave' using (\$1*1e6):(\$2/\$4*100) with lines title '$corner, order $order'"
        }
    }
    gnuplot [list \
        "set terminal pngcairo noenhanced size 800,400 font ',10'" \
        "set output '$png'" \
        "set grid" \
        "set key outside right" \
        "set xrange \[22.9:24.2\]" \
        "set xlabel 'time (us)'" \
        "set ylabel 'I_OUT / I_FS (%)'" \
        "plot [join $plots {, }]"]
}

proc main {argv} {
    lassign $argv plot spec png
    if {$plot ni {transfer spread settling} || $png eq ""} {
        error "usage: plot_curves.tcl transfer|spread|settling SPEC_FOLDER PNG"
    }
    set work [file join [file dirname [file normalize $png]] .plot_$plot]
    file mkdir $work
    try {
        $plot $spec $png $work
    } finally {
        file delete -force $work
    }
    puts "plot = $png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "plot_curves: $message"
        exit 1
    }
}
