package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root tcl doc_tables.tcl]
set cases [file join $root tests cases]

proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

test areas-known "each cell's area comes from its own report, in the order given" -body {
    lassign [run areas [file join $cases doc_run] karis_bias karis_lane] status output
    list $status [lrange [split $output \n] 2 end]
} -result {0 {{| karis_bias | 3726 |} {| karis_lane | 4758 |}}}
test areas-missing "a cell without a report fails" -body {
    lindex [run areas [file join $cases doc_run] karis_lane karis_memories] 0
} -result 1
test areas-garbled "an area that is no number fails" -body {
    lindex [run areas [file join $cases doc_run] karis_divider] 0
} -result 1

test splice-known "the block between the markers is replaced and the rest kept" -body {
    set doc [makeFile "# Title\n<!-- BEGIN results: generated -->\nold line\n<!-- END results -->\nafter\n" splice_doc.md]
    set text [makeFile "new line one\nnew line two\n" splice_text.md]
    lassign [run splice $doc results $text] status output
    list $status [viewFile splice_doc.md]
} -result [list 0 "# Title\n<!-- BEGIN results: generated -->\nnew line one\nnew line two\n<!-- END results -->\nafter"]
test splice-no-marker "a file without the block's markers fails and is left alone" -body {
    set doc [makeFile "# Title\n<!-- BEGIN areas -->\n<!-- END areas -->\n" splice_other.md]
    set text [makeFile "new\n" splice_text2.md]
    lassign [run splice $doc results $text] status output
    list $status [viewFile splice_other.md]
} -result [list 1 "# Title\n<!-- BEGIN areas -->\n<!-- END areas -->"]

cleanupTests
