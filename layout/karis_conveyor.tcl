source [file join [file dirname [file normalize [info script]]] draw.tcl]
load karis_conveyor

# The generator centres its bounding box, not the channel, when a device has gate
# contacts at one end only. These place such a device by the edge of its diffusion.
proc place_n {name device x top params} {
    global dev
    set w [dict get $params w]
    place $name $device $x [expr {$top - $w / 2.0 + 0.155}] [concat $params {botc 0}]
    set dev($name,dtop) $top
    set dev($name,dbot) [expr {$top - $w}]
    set dev($name,bar) [expr {$top + 0.275}]
    return $dev($name,right)
}

proc place_p {name device x bottom params} {
    global dev
    set w [dict get $params w]
    place $name $device $x [expr {$bottom + $w / 2.0 - 0.095}] [concat $params {topc 0}]
    set dev($name,dbot) $bottom
    set dev($name,dtop) [expr {$bottom + $w}]
    set dev($name,bar) [expr {$bottom - 0.32}]
    return $dev($name,right)
}

# Stripe k carried on in metal1 from its end to y
proc tie {name k y} {
    global dev
    set x [stripe $name $k]
    set end [expr {$y > $dev($name,dtop) ? $dev($name,dtop) - 0.1 : $dev($name,dbot) + 0.1}]
    vbar metal1 $x $end $y 0.23
}

proc taps {name ks y} {
    foreach k $ks {via1 [stripe $name $k] $y}
}

# Gate bar over the contacts of one or more devices in a row, out to the via at x
proc bar {names x} {
    global dev
    set first [lindex $names 0]
    set last [lindex $names end]
    set left [expr {min([gate $first 0] - 0.2, $x - 0.2)}]
    set right [expr {max([gate $last [expr {$dev($last,nf) - 1}]] + 0.2, $x + 0.2)}]
    hbar metal1 $left $right $dev($first,bar) 0.23
    via1 $x $dev($first,bar)
}

proc bus {x1 x2 y} {
    hbar metal2 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $y 0.4
}

# A riser that starts at y = 0 is a pin and stops at the edge.
proc riser {x y1 y2} {
    set low [expr {min($y1, $y2)}]
    vbar metal3 $x [expr {$low > 0 ? $low - 0.2 : 0}] [expr {max($y1, $y2) + 0.2}] 0.4
}

# ROWS AND TRACKS
# The nfets stand on the VSS tap row with their tops aligned, the pfets of the loop
# amplifiers hang from their gate bar above the first channel, and the source array
# fills the top row. Channel tracks are metal2, every vertical is metal3.
set tap_y 5.5
set n_top 17.0
set p1_bottom 24.0
set p1_tap 49.0
set p2_bottom 60.0
set p2_tap 67.0
set drain_y 16.2
array set track {GC 18.0 XS 18.7 DS 19.4 PT 20.1 C7 20.1 C6 20.8 A1 21.5 A2 22.2 GP 22.9 Z 51.0}

# X POCKET
# M10 sits in its own p-well on deep n-well. The n-well ring on VDD is 0.4 outside the
# deep n-well and 1.03 inside it, wider at the top where its tap runs.
set hole {1.93 1.73 17.5 9.8}
lassign $hole hx1 hy1 hx2 hy2
rect dnwell [expr {$hx1 - 1.03}] [expr {$hy1 - 1.03}] [expr {$hx2 + 1.03}] [expr {$hy2 + 1.6}]
rect nwell [expr {$hx1 - 1.43}] [expr {$hy1 - 1.43}] [expr {$hx2 + 1.43}] [expr {$hy2 + 2.0}]
box [grid $hx1] [grid $hy1] [grid $hx2] [grid $hy2]
erase nwell
set ring_tap [expr {$hy2 + 1.0}]
ntap 1.1 [expr {$hx2 + 0.8}] $ring_tap
ptap [expr {$hx1 + 0.2}] [expr {$hx2 - 0.2}] 2.4

place M10 sky130_fd_pr__nfet_01v8_lvt 3.0 6.3 {w 5 l 0.25 nf 24 guard 0}
set x_bus 5.1
set d_bus 7.5
set gc_x 16.8
set d_x 18.2
for {set k 0} {$k <= 24} {incr k} {
    if {$k % 2} {
        via1 [stripe M10 $k] $d_bus
    } else {
        via1 [stripe M10 $k] [expr {$x_bus - 0.3}]
        via1 [stripe M10 $k] [expr {$x_bus + 0.3}]
    }
}
hbar metal2 [expr {[stripe M10 0] - 0.2}] [expr {[stripe M10 24] + 0.2}] $x_bus 1.0
hbar metal2 [expr {[stripe M10 1] - 0.2}] [expr {$d_x + 0.2}] $d_bus 0.8
via2 $d_x $d_bus

# L = 0.25 staggers the gate contacts (even fingers below, odd above), so both bars
# are joined by a riser at the right of the device.
set gate_low [expr {6.3 - 2.775}]
set gate_high [expr {6.3 + 2.775}]
hbar metal1 [expr {[gate M10 0] - 0.2}] [expr {$gc_x + 0.15}] $gate_low 0.23
hbar metal1 [expr {[gate M10 1] - 0.2}] [expr {$gc_x + 0.15}] $gate_high 0.23
vbar metal1 $gc_x $gate_low 9.4 0.32
stack12 $gc_x 9.4

# The source bus and the body tap go straight up to the metal4 line.
rect metal3 5.3 [expr {$x_bus - 0.4}] 15.7 [expr {$x_bus + 0.4}]
for {set x 5.5} {$x <= 15.6} {set x [expr {$x + 0.7}]} {
    via2 $x $x_bus
    via3 $x $x_bus
}
foreach x {6.0 9.0 12.0 15.0} {
    stack13 $x 2.4
    square metal3 $x 2.4 0.6
}

# N ROW
# Source stripes run down to the tap; drains meet metal2 near the top of the row.
set x 19.6
foreach {name device params gap} {
    M4A nfet_01v8 {w 8 l 0.5 nf 6 guard 0} 0.6
    M5 nfet_01v8 {w 9.6 l 0.5 nf 1 guard 0} 0.6
    M4B nfet_01v8 {w 8 l 0.5 nf 6 guard 0} 0.6
    M1 nfet_01v8 {w 8 l 0.5 nf 5 guard 0} 0.6
    M31 nfet_01v8 {w 8 l 0.5 nf 5 guard 0} 0.6
    M2 nfet_01v8 {w 8 l 0.5 nf 5 guard 0} 0.6
    M28 nfet_01v8 {w 8 l 0.5 nf 5 guard 0} 0.6
    M3 nfet_01v8 {w 8 l 0.5 nf 5 guard 0} 1.0
    M11 nfet_01v8 {w 5 l 1 nf 2 guard 0} 1.0
    M12 nfet_01v8 {w 5 l 1 nf 2 guard 0} 2.0
    M26 nfet_01v8_lvt {w 10 l 0.5 nf 2 guard 0} 2.0
    M27 nfet_01v8_lvt {w 10 l 0.5 nf 2 guard 0} 0
} {
    set x [expr {[place_n $name sky130_fd_pr__$device $x $n_top $params] + $gap}]
}
ptap [expr {$hx2 + 1.6}] 81.0 $tap_y

foreach name {M4A M5 M4B M1 M31 M2 M28 M3} {
    for {set k 0} {$k <= $dev($name,nf)} {incr k 2} {tie $name $k $tap_y}
}

# BN gates, with the M1 drains up to the bar
hbar metal1 [expr {[gate M4A 0] - 0.2}] [expr {[gate M3 4] + 0.2}] $dev(M1,bar) 0.23
foreach k {1 3 5} {tie M1 $k $dev(M1,bar)}

# X and Z drains: M4 in two halves with M5 between them
taps M4A {1 3 5} $drain_y
bus [stripe M4A 1] [stripe M4A 5] $drain_y
taps M4B {1 3 5} $drain_y
bus [stripe M4B 1] [stripe M4B 5] $drain_y
foreach name {M4A M4B} {
    set xs [stripe $name 3]
    via2 $xs $drain_y
    via3 $xs $drain_y
    square metal3 $xs $drain_y 0.6
    vbar metal4 $xs 3.0 [expr {$drain_y + 0.5}] 1.0
}
set z_x [stripe M5 1]
via1 $z_x $drain_y
via2 $z_x $drain_y

# Folded sinks and the tail mirror
foreach name {M31 M2 M28} {
    taps $name {1 3 5} $drain_y
    bus [stripe $name 1] [stripe $name 5] $drain_y
    via2 [stripe $name 3] $drain_y
}
set pt_x [stripe M31 3]
set c6_x [stripe M2 3]
set c7_x [stripe M28 3]

# SOURCE LOOP AMPLIFIER
# M3 feeds the tail T2 of M11 and M12; their outer stripes are T2.
set t2_y 13.0
taps M3 {1 3 5} $t2_y
taps M11 {0 2} $t2_y
taps M12 {0 2} $t2_y
bus [stripe M3 1] [stripe M12 2] $t2_y
foreach name {M11 M12} {
    via1 [stripe $name 1] $drain_y
    via2 [stripe $name 1] $drain_y
}
set a2_n_x [stripe M11 1]
set gp_n_x [stripe M12 1]
set ds_x [expr {$dev(M11,left) - 0.45}]
bar M11 $ds_x
via2 $ds_x $dev(M11,bar)

# FOLDED CASCODES
# Sources C6 and C7 go down to metal2 near the foot of the row and leave in the gaps.
set fold_y 8.0
set c6_fold_x [expr {$dev(M26,left) - 1.0}]
set c7_fold_x [expr {$dev(M27,left) - 1.0}]
taps M26 {0 2} $fold_y
bus $c6_fold_x [stripe M26 2] $fold_y
via2 $c6_fold_x $fold_y
taps M27 {0 2} $fold_y
bus $c7_fold_x [stripe M27 2] $fold_y
via2 $c7_fold_x $fold_y
set a1_n_x [stripe M26 1]
via1 $a1_n_x $drain_y
via2 $a1_n_x $drain_y
set gc_n_x [stripe M27 1]
via1 $gc_n_x $drain_y
via2 $gc_n_x $drain_y

# IBC gates of M12, M26 and M27
set ibc_x [expr {$dev(M27,right) + 0.5}]
hbar metal1 [expr {[gate M12 0] - 0.2}] [expr {$ibc_x + 0.2}] $dev(M12,bar) 0.23
stack12 $ibc_x $dev(M12,bar)

# CASCODE COMPENSATION
# R3 stands beside M27: GC at the top, GCZ at the foot up to metal4 and over to C1.
set r3_x [expr {$ibc_x + 2.4}]
place R3 sky130_fd_pr__res_high_po_0p35 [expr {$r3_x - 0.175}] 12.5 {w 0.35 l 3 guard 0}
bus $gc_n_x $r3_x $drain_y
via1 $r3_x 15.6
vbar metal2 $r3_x 15.6 $drain_y 0.4
set gcz_y 9.4
stack13 $r3_x $gcz_y
square metal3 $r3_x $gcz_y 0.6

# BIAS RESISTOR
# R1 is one straight bar along the foot of the cell: BN at the left end under a drain
# stripe of M1, IBC at the right end.
set bn_x [stripe M1 3]
set r1_y 2.0
place R1 sky130_fd_pr__res_high_po_0p35 [expr {$bn_x - 1.08}] $r1_y {w 0.35 l 42 guard 0} 1
set ibc_head [expr {$bn_x + 44.0}]
stack12 $bn_x $r1_y
riser $bn_x $r1_y $dev(M1,bar)
stack12 $bn_x $dev(M1,bar)
via1 $ibc_head $r1_y
bus $ibc_x $ibc_head $r1_y
via2 $ibc_x $r1_y

# P ROW: LOOP AMPLIFIER LOADS, PAIR AND TAIL
set x 20.0
foreach {name params} {
    M30 {w 10 l 2 nf 2 guard 0}
    M29 {w 10 l 2 nf 2 guard 0}
    M6 {w 12 l 2 nf 4 guard 0}
    M7 {w 12 l 2 nf 4 guard 0}
    M8 {w 24 l 4 nf 2 guard 0}
    M9 {w 24 l 4 nf 2 guard 0}
    M13 {w 4 l 1 nf 1 guard 0}
    M14 {w 4 l 1 nf 1 guard 0}
} {
    set x [expr {[place_p $name sky130_fd_pr__pfet_01v8_lvt $x $p1_bottom $params] + 1.0}]
}
set p1_right [expr {$dev(M14,right) + 1.0}]
rect nwell 19.0 [expr {$p1_bottom - 3.0}] $p1_right [expr {$p2_bottom - 0.8}]
ntap 19.4 [expr {$p1_right - 0.3}] $p1_tap

# The loads are 24 um tall, so a second tap runs under the gate bars to keep every
# p-diffusion within 15 um of a tap. It reaches VDD up the right edge of the row.
set p1_low_tap [expr {$p1_bottom - 1.6}]
ntap 19.4 [expr {$p1_right - 0.3}] $p1_low_tap
vbar metal1 [expr {$p1_right - 0.45}] $p1_low_tap $p1_tap 0.3

# VDD sources up to the tap, diode drains down to their bars
foreach name {M30 M29 M8 M9} {
    foreach k {0 2} {tie $name $k $p1_tap}
}
foreach name {M13 M14} {tie $name 0 $p1_tap}
foreach name {M30 M8 M13} {tie $name 1 $dev($name,bar)}

# Gate bars, each with its via in the gap at its left
set pt_p_x [expr {$dev(M30,left) - 0.45}]
set y_x [expr {$dev(M6,left) - 0.5}]
set xs_x [expr {$dev(M7,left) - 0.5}]
set a1_p_x [expr {$dev(M8,left) - 0.5}]
set a2_p_x [expr {$dev(M13,left) - 0.5}]
foreach {names x} [list {M30 M29} $pt_p_x M6 $y_x M7 $xs_x {M8 M9} $a1_p_x {M13 M14} $a2_p_x] {
    bar $names $x
    via2 $x $dev([lindex $names 0],bar)
}

# Tail TP: drain of M29 and the sources of the pair
set tp_y 25.0
taps M29 1 $tp_y
taps M6 {0 2 4} $tp_y
taps M7 {0 2 4} $tp_y
bus [stripe M29 1] [stripe M7 4] $tp_y

# Pair drains C6 and C7
set pair_y 26.0
foreach name {M6 M7} {
    taps $name {1 3} $pair_y
    bus [stripe $name 1] [stripe $name 3] $pair_y
}
set c6_p_x [stripe M6 2]
via2 $c6_p_x $pair_y
via2 $c7_x $pair_y

# GC from M9, GP from M14
via1 [stripe M9 1] $tp_y
bus [stripe M9 1] $gc_n_x $tp_y
via2 $gc_n_x $tp_y
set gp_x [stripe M14 1]
stack12 $gp_x $tp_y

# SOURCE ARRAY
# M15 to M24 and the Z copy M25, one row of equal units with M25 in the middle. Odd
# stripes are drains on the D bus, or on the Z bus for M25.
set units {M15 M16 M17 M18 M19 M25 M20 M21 M22 M23 M24}
set x 2.0
foreach name $units {
    set x [expr {[place_p $name sky130_fd_pr__pfet_01v8_lvt $x $p2_bottom {w 6 l 2 nf 4 guard 0}] + 0.4}]
}
set p2_right [expr {$dev(M24,right) + 0.5}]
rect nwell 0.3 [expr {$p2_bottom - 1.0}] $p2_right [expr {$p2_tap + 1.0}]
ntap 0.5 [expr {$p2_right - 0.2}] $p2_tap

set array_d 61.5
set array_z 64.5
foreach name $units {
    foreach k {0 2 4} {tie $name $k $p2_tap}
    taps $name {1 3} [expr {$name eq "M25" ? $array_z : $array_d}]
}
bus [stripe M15 1] [stripe M24 3] $array_d
bus [stripe M25 1] [stripe M25 3] $array_z
set z_p_x [stripe M25 2]
via2 $z_p_x $array_z
hbar metal1 [expr {[gate M15 0] - 0.2}] [expr {[gate M24 3] + 0.2}] $dev(M15,bar) 0.23
stack12 $gp_x $dev(M15,bar)
via2 $d_x $array_d

# CAPACITORS
# C1 (GCZ) and C2 (GP over CZ) stand in a column at the right, C3 (GC) over the pocket.
# Bottom plates are metal3 and keep 1.2 um between them.
set cap_x 82.0
place C1 sky130_fd_pr__cap_mim_m3_1 $cap_x 14.7 {w 28 l 28}
place C2 sky130_fd_pr__cap_mim_m3_1 $cap_x 44.3 {w 28 l 28}
place C3 sky130_fd_pr__cap_mim_m3_1 4.2 18.2 {w 10 l 10}

# C1: bottom plate to the tap row, top plate from R3
set c1_tab 80.5
stack12 $c1_tab $tap_y
hbar metal3 [expr {$c1_tab - 0.3}] [expr {$cap_x + 0.1}] $tap_y 0.6
hbar metal4 $r3_x [expr {$cap_x + 3.0}] $gcz_y 0.6

# C2: top plate from the GP riser, bottom plate through R2 to D
set gp_cap_y 45.0
via3 $gp_x $gp_cap_y
hbar metal4 $gp_x [expr {$cap_x + 3.0}] $gp_cap_y 0.6
set r2_x 81.4
place R2 sky130_fd_pr__res_high_po_0p35 [expr {$r2_x - 0.175}] 54.0 {w 0.35 l 4 guard 0}
via1 $r2_x 57.6
vbar metal2 $r2_x 57.6 $array_d 0.4
stack12 $r2_x 50.4
hbar metal3 [expr {$r2_x - 0.2}] [expr {$cap_x + 0.1}] 50.4 0.6

# C3: GC comes in over the top, clear of the plate strip at the right edge; the bottom
# plate reaches the tap row on metal2.
set gc_cap_y 24.6
via3 $gc_x $gc_cap_y
hbar metal4 9.0 $gc_x $gc_cap_y 0.6
vbar metal4 9.0 21.5 $gc_cap_y 0.6
rect metal3 8.6 11.9 11.4 13.1
via2 10.0 12.4
hbar metal2 10.0 19.8 12.4 0.4
vbar metal2 19.6 $tap_y 12.4 0.4
via1 19.6 $tap_y

# CHANNEL TRACKS
foreach {net x1 x2} [list \
    GC $gc_x $gc_n_x \
    XS 2.5 $xs_x \
    DS 20.8 $ds_x \
    PT $pt_p_x $pt_x \
    C7 $c7_x $c7_fold_x \
    C6 $c6_p_x $c6_fold_x \
    A1 $a1_p_x $a1_n_x \
    A2 $a2_n_x $a2_p_x \
    GP $gp_n_x $gp_x \
    Z $z_x 77.5] {
    bus $x1 $x2 $track($net)
    via2 $x1 $track($net)
    via2 $x2 $track($net)
}
via2 $c6_x $track(C6)
via2 $z_p_x $track(Z)

# VERTICALS
riser $gc_x 9.4 $gc_cap_y
riser 2.5 0 $track(XS)
riser 20.8 0 $track(DS)
riser $ds_x $track(DS) $dev(M11,bar)
riser $d_x 0 $array_d
riser $pt_p_x $track(PT) $dev(M30,bar)
riser $pt_x $drain_y $track(PT)
riser $y_x 0 $dev(M6,bar)
riser $xs_x $track(XS) $dev(M7,bar)
riser $c6_p_x $track(C6) $pair_y
riser $c6_x $drain_y $track(C6)
riser $c7_x $drain_y $pair_y
riser $c6_fold_x $fold_y $track(C6)
riser $c7_fold_x $fold_y $track(C7)
riser $a1_p_x $track(A1) $dev(M8,bar)
riser $a1_n_x $drain_y $track(A1)
riser $a2_n_x $drain_y $track(A2)
riser $a2_p_x $track(A2) $dev(M13,bar)
riser $gp_n_x $drain_y $track(GP)
riser $gp_x $track(GP) $dev(M15,bar)
riser $gc_n_x $drain_y $tp_y
riser $ibc_x 0 $dev(M12,bar)
riser $z_x $drain_y $track(Z)
riser $z_p_x $track(Z) $array_z
riser 77.5 0 $track(Z)

# SUPPLIES
# VDD: pin to the ring tap, a metal1 line up the left edge to the array tap, and a
# metal3 drop from there to the amplifier tap. VSS: pin to the tap row.
riser 4.0 0 $ring_tap
stack12 4.0 $ring_tap
vbar metal1 0.8 $ring_tap $p2_tap 0.3
hbar metal1 0.65 1.5 $ring_tap 0.6
set vdd_x 19.8
stack12 $vdd_x $p1_tap
stack12 $vdd_x $p2_tap
riser $vdd_x $p1_tap $p2_tap
set vss_x 30.0
vbar metal2 $vss_x 0 $tap_y 0.4
via1 $vss_x $tap_y

# X LINE
# The lanes' metal4 line arrives at the left edge; it is 3.8 um wide, like theirs.
rect metal4 0 0.2 [expr {[stripe M4B 3] + 0.5}] 4.0
rect metal4 0 0.2 $hx2 [expr {$x_bus + 0.5}]
vbar metal3 1.0 0 2.3 0.4
via3 1.0 2.0

# PORTS
port_label VDD metal3 4.0 0.3 1
port_label VSS metal2 $vss_x 0.3 2
port_label X metal3 1.0 0.3 3
port_label X metal4 0.3 2.1 3
port_label Y metal3 $y_x 0.3 4
port_label Z metal3 77.5 0.3 5
port_label IBC metal3 $ibc_x 0.3 6
port_label XS metal3 2.5 0.3 7
port_label D metal3 $d_x 0.3 8
port_label DS metal3 20.8 0.3 9

report_drc
select top cell
gds write karis_conveyor.gds
quit -noprompt
