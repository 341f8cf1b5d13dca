package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tcl results_table.tcl]
set cases [file join $root tests cases]
set config [file join $cases results_config.toml]

# Paths in a configuration are relative to the project's root, as for signoff.
cd $root
proc run {args} {
    set status [catch {exec tclsh $::script $::config {*}$args 2>@1} output]
    return [list $status $output]
}

test results-known "a row's values go under their corners with the view and the report's status" -body {
    lassign [run [file join $cases results_run]] status output
    list $status \
        [regexp -line {^\| inl \| at most 1.5 \| 0.8587 sch \| 0.5796 sch \|  \| pass \|$} $output] \
        [regexp -line {^\| spread wide=1 \| at most 0.3 \| 0.2788 sch \|  \|  \| pass \|$} $output] \
        [regexp -line {^\| range_ratio \| at least 3.88, at most 4.12 \|  \|  \| 3.926 ext \| pass \|$} $output] \
        [regexp -line {^\| inl_stretch \| at most 0.5 \| 0.8587 sch \|  \|  \| stretch, missed \|$} $output]
} -result {0 1 1 1 1}
test results-two-runs "two runs stand side by side in each cell" -body {
    lassign [run [file join $cases results_run] [file join $cases results_run]] status output
    list $status [regexp -line {^\| inl \| at most 1.5 \| 0.8587 sch / 0.8587 sch \|} $output]
} -result {0 1}
test results-garbled "a value that is no number fails" -body {
    lindex [run [file join $cases results_garbled]] 0
} -result 1
test results-missing "a run folder without its values fails" -body {
    lindex [run [file join $cases nonexistent_run]] 0
} -result 1
test results-none "no run folder fails" -body {
    lindex [run] 0
} -result 1

test results-logic "a row of a bench with no corners is shown as logic, once, with its note" -body {
    lassign [run [file join $cases results_logic_run] [file join $cases results_logic_run]] status output
    list $status [regexp -line {^\| sequencer_bench \| at most 0 \| 0 logic \|  \|  \| pass \|$} $output] \
        [regexp -line {^\| inl \| at most 1.5 \| 0.8587 sch / 0.8587 sch \|} $output] [regexp -line {^logic: } $output]
} -result {0 1 1 1}
test results-no-logic-note "a table without logic rows has no logic note" -body {
    lassign [run [file join $cases results_run]] status output
    list $status [regexp -line {^logic: } $output]
} -result {0 0}
test results-config-missing "a configuration that cannot be read fails" -body {
    set status [catch {exec tclsh $::script [file join $::cases nonexistent.toml] [file join $::cases results_run] 2>@1} output]
    set status
} -result 1

test results-channel-extracted "a whole-channel run on the channel's extraction is shown as ext* with its note" -body {
    lassign [run [file join $cases results_channel_run]] status output
    list $status [regexp -line {^\| inl \| at most 1.5 \| 0.8587 ext\* \|} $output] \
        [regexp -line {^\| range_ratio \|.*\| 3.926 ext \|} $output] [regexp -line {^ext\*: } $output]
} -result {0 1 1 1}
test results-channel-schematic "a run whose channel deck is the schematic stays sch, with no note" -body {
    lassign [run [file join $cases results_channel_schematic]] status output
    list $status [regexp -line {^\| inl \| at most 1.5 \| 0.8587 sch \|} $output] [regexp -line {^ext\*: } $output]
} -result {0 1 0}

cleanupTests
