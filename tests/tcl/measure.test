package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. .. tcl karis_measure.tcl]
namespace import karis::measure::*

proc near {a b {tolerance 1e-9}} { expr {abs($a - $b) <= $tolerance} }

# NODE RATIO
test node_ratio-known "half the reference swing is a ratio of one half" -body {
    near [node_ratio 1.5 1.3 1.1] 0.5
} -result 1
test node_ratio-quarter "a quarter swing is 0.25, not 0.5" -body {
    near [node_ratio 1.5 1.4 1.1] 0.25
} -result 1
test node_ratio-swapped "reset and reference swapped is refused" -body {
    node_ratio 1.1 1.3 1.5
} -returnCodes error -match glob -result "*not below*"

# LANE ERRORS AND WORST
test lane_errors-known "lane errors against the node ratio, in percent" -body {
    set samples [read_samples [file join [file dirname [info script]] .. cases frame_known.dat]]
    lmap error [lane_errors $samples {0 1 2 3}] {format %.4f $error}
} -result {0.0000 1.0000 0.0000 0.5000}
test share-known "an output over its full scale" -body {
    format %.3f [share 4e-06 1e-05 "lane 0"]
} -result 0.400
test share-negative "a full scale read with the wrong sign is refused" -body {
    share 4e-06 -1e-05 "lane 0"
} -returnCodes error -match glob -result "*not positive*"
test worst-first "worst picks the larger of unequal values" -body {
    worst {0.3 0.1}
} -result {0 0.3}
test worst-second "worst picks the larger in the other order" -body {
    worst {0.1 0.3}
} -result {1 0.3}
test worst-empty "an empty list has no worst" -body {
    worst {}
} -returnCodes error -match glob -result "*nothing*"

# READING
test read-missing "a missing samples file fails" -body {
    read_samples /nonexistent/frame.dat
} -returnCodes error -match glob -result "*no samples file*"
test read-garbled "a line that is not 'name value' fails" -body {
    read_samples [file join [file dirname [info script]] .. cases frame_garbled.dat]
} -returnCodes error -match glob -result "*expected 'name value'*"
test read-nan "a failed measure printed as nan fails" -body {
    read_samples [file join [file dirname [info script]] .. cases frame_failed_measure.dat]
} -returnCodes error -match glob -result "*no finite value*"
test require-missing "a missing sample fails" -body {
    require [dict create a 1] a b
} -returnCodes error -match glob -result "*b is missing*"

# LINEARITY
test fit-known "a line through known points" -body {
    lmap value [fit_line {0 1 2 3} {1 3 5 7}] {format %.6f $value}
} -result {2.000000 1.000000}
test inl-known "alternating errors that leave the fit alone give their size over the span" -body {
    set xs {0 1 2 3 4 5 6 7}
    set deviation 0.01
    set ys {}
    foreach x $xs sign {1 -1 -1 1 1 -1 -1 1} { lappend ys [expr {$x + $sign * $deviation}] }
    near [inl_pct $xs $ys 7.0] [expr {0.01 / 7.0 * 100}] 1e-9
} -result 1
test inl-falling "a falling output is refused" -body {
    inl_pct {0 1 2 3} {3 2 1 0} 3.0
} -returnCodes error -match glob -result "*falls*"
test inl-short "two points are not a fit" -body {
    inl_pct {0 1} {0 1} 1.0
} -returnCodes error -match glob -result "*three or more*"

# SPREAD
test deviation-known "lane 1 high by 1% of full scale" -body {
    format %.4f [lane_deviation {0.80 0.81 0.80 0.79} 1]
} -result 1.1547
test deviation-sign "a low lane gives a negative deviation" -body {
    format %.4f [lane_deviation {0.80 0.81 0.80 0.79} 3]
} -result -1.1547
test deviation-range "a lane that is not there fails" -body {
    lane_deviation {0.8 0.8} 2
} -returnCodes error -match glob -result "*not among*"
test difference-orders "largest difference in either order" -body {
    list [format %.3f [max_difference {0.79 0.81}]] [format %.3f [max_difference {0.81 0.79}]]
} -result {2.000 2.000}

cleanupTests
