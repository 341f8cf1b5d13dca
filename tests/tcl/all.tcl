# Runs every tcltest file here and ends on one line of totals.

package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set skipped 0
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest totals"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
