set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow_figures.tcl]
namespace import karis::flow::*

if {$argc != 1} {
    puts stderr "usage: tclsh flow/karis_sequencer.tcl WORK"
    exit 2
}
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "FLOW_HOME does not hold the flow's Makefile"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# FLOW
# The flow writes its parasitics' scratch file into the folder it runs in, so it runs in WORK.
set work [file normalize [lindex $argv 0]]
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work
set log [file join $work flow.log]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 >& $log} message]} {
    catch {exec tail -n 30 $log} tail
    puts stderr "$tail\nflow failed, log in $log"
    exit 1
}

# FIGURES
set design sky130hd/karis_sequencer/base
if {[catch {
    set slacks [slack_figures [file join $work reports $design 6_finish.rpt]]
    set drc [route_drc_count [file join $work reports $design 5_route_drc.rpt]]
    set antennas [antenna_net_count [file join $work logs $design 5_2_route.log]]
    set unrouted [unrouted_net_count [file join $work results $design 6_final.def]]
} message]} {
    puts stderr $message
    exit 1
}
puts "routing DRC: $drc, antenna nets: $antennas, unrouted nets: $unrouted"
puts "setup_slack_ns = [dict get $slacks setup]"
puts "hold_slack_ns = [dict get $slacks hold]"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
