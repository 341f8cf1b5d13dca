package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tcl merge_fingers.tcl]
set cases [file join $root tests cases]

proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

test fingers-known "two fingers become one device with summed width and areas, drain side kept" -body {
    lassign [run [file join $cases fingers.spice]] status output
    list $status \
        [regexp -line {^X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=1 ps=6.2 w=2 l=0.15 nf=2$} $output] \
        [regexp -line {^X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 nf=1$} $output] \
        [regexp -all -line {^X1 } $output]
} -result {0 1 1 0}
test fingers-others-kept "capacitors and parasitics pass through unchanged" -body {
    lassign [run [file join $cases fingers.spice]] status output
    list $status [regexp -line {^X3 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10$} $output] [regexp -line {^C0 OUT VSS 1.5f$} $output]
} -result {0 1 1}
test fingers-garbled "a parameter that is no number fails" -body {
    lindex [run [file join $cases fingers_garbled.spice]] 0
} -result 1
test fingers-no-ends "a netlist cut off before .ends fails" -body {
    lindex [run [file join $cases fingers_no_ends.spice]] 0
} -result 1
test fingers-missing "a missing netlist fails" -body {
    lindex [run [file join $cases nonexistent.spice]] 0
} -result 1

cleanupTests
