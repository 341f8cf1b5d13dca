source [file join [file dirname [file normalize [info script]]] draw.tcl]
load karis_bias

# The generator re-centres a device that has gate contacts at one end only, so the
# diffusion sits off the middle of its box. This places the diffusion centre on y.
proc place_one_end {name device x y params} {
    global dev
    set nmos [string match *nfet* $device]
    array set option $params
    if {[info exists option(botc)]} {
        set shift [expr {$nmos ? 0.155 : 0.095}]
    } else {
        set shift -0.095
    }
    set right [place $name $device $x [expr {$y + $shift}] $params]
    set dev($name,cy) $y
    return $right
}

# ROWS
# From the bottom: VSS tap, nfet row, VDD tap, pfet mirror row, pfet cascode row,
# top VDD tap, and R1 along the top edge.
set ptap_y 1.0
set n_y 4.6
set ntap_y 9.0
set mirror_y 15.0
set cascode_y 26.6
set ntap_top_y 32.8
set r1_y 35.0

# Buses inside the pfet fingers: mirror drains, cascode sources and cascode drains
set mirror_drain_y [expr {$mirror_y + 2.5}]
set cascode_source_y [expr {$cascode_y - 2.5}]
set cascode_drain_y [expr {$cascode_y + 2.5}]

# PFET COLUMNS
# Each output is a column, its L = 2 um mirror device below and its L = 1 um cascode
# above. FS and UNIT stand side by side in the middle, the reference column (M5 and M6)
# next to UNIT, and the diode M4 at the right end of the row.
set mirror {w 10 l 2 nf 4 guard 0 botc 0}
set cascode {w 10 l 1 nf 4 guard 0 topc 0}
set columns {IBC M11 M12 IBM M13 M14 FS M17 M18 UNIT M9 M10 REF M5 M6 IBD M15 M16}
set x 2.4
foreach {net lower upper} $columns {
    if {$net eq "REF"} {
        place_one_end $lower sky130_fd_pr__pfet_01v8 $x $mirror_y {w 10 l 2 nf 1 guard 0 botc 0}
        set cx $dev($lower,cx)
        place_one_end $upper sky130_fd_pr__pfet_01v8 [expr {$cx - 0.97}] $cascode_y {w 10 l 1 nf 1 guard 0 topc 0}
        set x [expr {$dev($lower,right) + 3.0}]
    } else {
        place_one_end $lower sky130_fd_pr__pfet_01v8 $x $mirror_y $mirror
        set cx $dev($lower,cx)
        place_one_end $upper sky130_fd_pr__pfet_01v8 [expr {$cx - 2.905}] $cascode_y $cascode
        set x [expr {$dev($lower,right) + 1.6}]
    }
    set column($net) $cx
}
place_one_end M4 sky130_fd_pr__pfet_01v8 $x $mirror_y {w 10 l 2 nf 1 guard 0 botc 0}
set well_left 2.0
set well_right [expr {$dev(M4,right) + 1.8}]

# NFET ROW
# M2, M1 and M3 share the IREF gate line at the top, and their sources drop to the VSS tap.
set nmos {w 5 l 4 nf 2 guard 0 botc 0}
set x [place_one_end M2 sky130_fd_pr__nfet_01v8_lvt 4.0 $n_y $nmos]
set x [place_one_end M1 sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] $n_y {w 5 l 4 nf 8 guard 0 botc 0}]
set x [place_one_end M3 sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] $n_y $nmos]
set nmos_right $x

# REPLICA
# M8 and the two halves of M7 sit together past the lvt implant, with M7's drains in the
# middle for the VDD drop.
set replica_y 3.0
set x [place_one_end M8 sky130_fd_pr__nfet_01v8 [expr {$nmos_right + 4.5}] $replica_y {w 0.42 l 1.2 nf 1 guard 0 botc 0}]
set x [place_one_end M7_1 sky130_fd_pr__nfet_01v8 [expr {$x + 0.3}] $replica_y {w 0.42 l 0.15 nf 1 guard 0 botc 0}]
set x [place_one_end M7_2 sky130_fd_pr__nfet_01v8 [expr {$x + 1.0}] $replica_y {w 0.42 l 0.15 nf 1 guard 0 botc 0}]
set replica_right $x

# WELL TAPS
rect nwell $well_left [expr {$ntap_y - 0.8}] $well_right [expr {$ntap_top_y + 0.7}]
ntap [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $ntap_y
ntap [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] $ntap_top_y

# The two well taps meet on metal2 past M4.
set vdd_link_x [expr {$well_right - 0.8}]
via1 $vdd_link_x $ntap_y
via1 $vdd_link_x $ntap_top_y
vbar metal2 $vdd_link_x $ntap_y $ntap_top_y 0.4

# PFET WIRING
set pg_y [gate_pad_y M11 top]
set pc_y [gate_pad_y M12 bottom]
foreach {net lower upper} $columns {
    if {$net eq "REF"} {continue}
    set cx $column($net)
    foreach k {0 2 4} {vbar metal1 [stripe $lower $k] $ntap_y [expr {$mirror_y - 4.9}] 0.23}
    foreach k {1 3} {via1 [stripe $lower $k] $mirror_drain_y}
    hbar metal2 [stripe $lower 1] [stripe $lower 3] $mirror_drain_y 0.4
    vbar metal2 $cx $mirror_drain_y $cascode_source_y 0.4
    foreach k {0 2 4} {via1 [stripe $upper $k] $cascode_source_y}
    hbar metal2 [stripe $upper 0] [stripe $upper 4] $cascode_source_y 0.4
    foreach k {1 3} {via1 [stripe $upper $k] $cascode_drain_y}
    hbar metal2 [stripe $upper 1] [stripe $upper 3] $cascode_drain_y 0.4
    via2 $cx $cascode_drain_y
}

# Reference column: M5 drain to M6 source (PR), M6 drain down to the PG line.
vbar metal1 [stripe M5 0] $ntap_y [expr {$mirror_y - 4.9}] 0.23
via1 [stripe M5 1] $mirror_drain_y
vbar metal2 [stripe M5 1] $mirror_drain_y $cascode_source_y 0.4
hbar metal2 [stripe M6 0] [stripe M5 1] $cascode_source_y 0.4
via1 [stripe M6 0] $cascode_source_y
set pg_riser_x [expr {$dev(M5,right) + 1.5}]
via1 [stripe M6 1] $cascode_drain_y
hbar metal2 [stripe M6 1] $pg_riser_x $cascode_drain_y 0.4
via2 $pg_riser_x $cascode_drain_y
vbar metal3 $pg_riser_x $pg_y $cascode_drain_y 0.4
stack12 $pg_riser_x $pg_y

# Gate lines: PG along the mirror row, PC along the cascode row.
set pc_left 1.2
hbar metal1 [expr {[gate M11 0] - 0.98}] [expr {[gate M15 3] + 0.98}] $pg_y 0.23
hbar metal1 [expr {$pc_left - 0.16}] [expr {[gate M16 3] + 0.48}] $pc_y 0.23

# M4 is the PB diode: its drain stripe meets its own gate contact.
vbar metal1 [stripe M4 0] $ntap_y [expr {$mirror_y - 4.9}] 0.23
hbar metal1 [expr {[gate M4 0] - 0.98}] [expr {[stripe M4 1] + 0.115}] $pg_y 0.23
vbar metal1 [stripe M4 1] [expr {$mirror_y + 4.9}] $pg_y 0.23
set pb_x [gate M4 0]
stack12 $pb_x $pg_y
vbar metal3 $pb_x $pg_y $r1_y 0.4

# NFET WIRING
set iref_y [gate_pad_y M1 top]
foreach name {M2 M1 M3} {
    for {set k 0} {$k <= $dev($name,nf)} {incr k 2} {
        vbar metal1 [stripe $name $k] $ptap_y [expr {$n_y - 2.4}] 0.23
    }
}
# M1 is the IREF diode: every drain stripe rises into the gate line.
for {set k 1} {$k < 8} {incr k 2} {
    vbar metal1 [stripe M1 $k] [expr {$n_y + 2.4}] $iref_y 0.23
}
set iref_x [expr {$nmos_right + 2.2}]
hbar metal1 [expr {[gate M2 0] - 1.98}] [expr {$iref_x + 0.16}] $iref_y 0.23
via1 $iref_x $iref_y

# M2 drain to PG, M3 drain to PC, each on a metal3 riser.
set pg_low_x [stripe M2 1]
stack12 $pg_low_x $n_y
vbar metal3 $pg_low_x $n_y $pg_y 0.4
stack12 $pg_low_x $pg_y
set pc_low_x [stripe M3 1]
stack12 $pc_low_x $n_y
vbar metal3 $pc_low_x $n_y $pc_y 0.4
stack12 $pc_low_x $pc_y

# REPLICA WIRING
# M8: stripe 0 VSS, stripe 1 VY. M7_1: stripe 0 VY, stripe 1 VDD. M7_2: stripe 0 VDD,
# stripe 1 VY.
set vrh_y [gate_pad_y M8 top]
hbar metal1 [expr {[gate M8 0] - 0.5}] [expr {[gate M7_2 0] + 0.2}] $vrh_y 0.23
vbar metal1 [stripe M8 0] $ptap_y [expr {$replica_y - 0.1}] 0.23
hbar metal1 [stripe M8 1] [stripe M7_1 0] $replica_y 0.23
set vdd_join_y [expr {$replica_y - 0.7}]
foreach {name k} {M7_1 1 M7_2 0} {
    vbar metal1 [stripe $name $k] $vdd_join_y [expr {$replica_y + 0.1}] 0.23
}
hbar metal1 [stripe M7_1 1] [stripe M7_2 0] $vdd_join_y 0.23
set vdd_x [expr {([stripe M7_1 1] + [stripe M7_2 0]) / 2.0}]
stack12 $vdd_x $vdd_join_y
vbar metal3 $vdd_x 0 $ntap_y 0.4
stack12 $vdd_x $ntap_y

set vy_x [expr {$replica_right + 1.0}]
via1 [stripe M7_1 0] $replica_y
via1 [stripe M7_2 1] $replica_y
hbar metal2 [stripe M7_1 0] $vy_x $replica_y 0.4
set vrh_x $dev(M8,cx)
via1 $vrh_x $vrh_y

# CAPACITOR
# C1 sits at the right of the replica, bottom plate on the VSS tap, top plate reached on
# metal4 from the VY stack.
set c1_left [expr {$vy_x + 7.0}]
place C1 sky130_fd_pr__cap_mim_m3_1 $c1_left 12.4 {w 20 l 20}
set tab_x [expr {$c1_left + 2.0}]
ptap 0.5 [expr {$tab_x + 1.5}] $ptap_y
stack12 $tab_x $ptap_y
vbar metal3 $tab_x [expr {$ptap_y - 0.2}] [expr {$dev(C1,bottom) + 0.2}] 1.0
via2 $vy_x $replica_y
via3 $vy_x $replica_y
square metal3 $vy_x $replica_y 0.6
hbar metal4 $vy_x [expr {$c1_left + 4.0}] $replica_y 0.6

# R1
# One straight bar along the top edge: the left head on PC, the right head on PB.
place R1 sky130_fd_pr__res_high_po_0p35 0.2 $r1_y {w 0.35 l 100 guard 0} 1
set r1_left [expr {$dev(R1,cx) - 51.04}]
set r1_right [expr {$dev(R1,cx) + 51.04}]
via1 $r1_left $r1_y
vbar metal2 $r1_left $pc_y $r1_y 0.4
via1 $r1_left $pc_y
via2 $pb_x $r1_y
via1 $r1_right $r1_y
hbar metal2 $pb_x $r1_right $r1_y 0.4

# PINS
# Every port reaches the bottom edge. Outputs are at the left, in column order, then the
# inputs and supplies.
foreach net {IBC IBM FS UNIT IBD} {
    vbar metal3 $column($net) 0 $cascode_drain_y 0.4
}
vbar metal2 $iref_x 0 $iref_y 0.4
vbar metal2 $vrh_x 0 $vrh_y 0.4
vbar metal2 $vy_x 0 $replica_y 0.4
set vss_x [expr {$vy_x + 2.0}]
via1 $vss_x $ptap_y
vbar metal2 $vss_x 0 $ptap_y 0.4

port_label VDD metal3 $vdd_x 0.3 1
port_label VSS metal2 $vss_x 0.3 2
port_label IREF metal2 $iref_x 0.3 3
port_label VRH metal2 $vrh_x 0.3 4
port_label VY metal2 $vy_x 0.3 5
set index 6
foreach net {UNIT FS IBC IBM IBD} {
    port_label $net metal3 $column($net) 0.3 $index
    incr index
}

report_drc
select top cell
gds write karis_bias.gds
quit -noprompt
