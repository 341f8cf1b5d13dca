#!/usr/bin/env tclsh
# Usage: plot_frame.tcl RUN_FOLDER PNG. Plots the four lane nodes and the output of one frame run.

lassign $argv folder png
set wave [file join $folder frame_wave.txt]
if {$png eq "" || ![file readable $wave]} {
    puts stderr "plot_frame: need a frame run folder with frame_wave.txt and a PNG name"
    exit 1
}

# wrdata writes a time column before each vector
set script [join [list \
    "set terminal pngcairo size 800,480 font ',10'" \
    "set output '$png'" \
    "set multiplot layout 2,1" \
    "set ylabel 'node (V)'" \
    "set xrange \[0:32.2\]" \
    "plot for \[lane=0:3\] '$wave' using (\$1*1e6):(column(2*lane+2)) with lines title sprintf('PD%d', lane)" \
    "set ylabel 'OUT (V)'" \
    "set xlabel 'time (us)'" \
    "plot '$wave' using (\$1*1e6):10 with lines title 'OUT'" \
    "unset multiplot"] \n]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_frame: gnuplot failed: $message"
    exit 1
}
puts "plot = $png"
