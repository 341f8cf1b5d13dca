source [file join [file dirname [file normalize [info script]]] draw.tcl]
load karis_lane

# ROWS AND TRACKS
# nfets sit on the VSS tap row, pfets in wells above it (VDD for the drivers and the
# range gate, VRH for the reset and reference pfets). Gate signals run on metal3 tracks
# between the rows, supplies and levels on metal3 rails, LINE on a metal4 bus along the
# bottom, and the MIMs fill the cell above.
set n_row 3.0
set p_row 9.0
set vss_y 0.6
set tap_y 11.4
set well_bottom 7.2
set well_top 12.1
array set rail {VRH 1.0 VRL 1.7 RANGE 2.6 VDD 12.9 PD 10.7}
array set track {RSTH_G 4.3 RSTH_D 4.95 RSTL_G 5.6 WIDE_B 6.25 WIDE_G 6.9 SEL_G 7.55 RSTL_B 8.2}

# DRIVERS
# Nine inverters, one column each: nfet below, pfet above, gate bar between.
set drivers {
    1 RSTH_N RSTH_B
    2 RSTH_B RSTH_G
    9 RSTH_G RSTH_D
    3 RSTL_N RSTL_B
    4 RSTL_B RSTL_G
    5 SEL    SEL_B
    6 SEL_B  SEL_G
    7 WIDE   WIDE_B
    8 WIDE_B WIDE_G
}
set column 0
foreach {index input output} $drivers {
    set cx [expr {2.2 + 2.0 * $column}]
    place MN$index sky130_fd_pr__nfet_01v8 [expr {$cx - 0.365}] $n_row {w 0.42 l 0.15 nf 1 guard 0}
    place MP$index sky130_fd_pr__pfet_01v8 [expr {$cx - 0.57}] $p_row {w 1 l 0.2 nf 1 guard 0}
    incr column
}

# READOUT, SELECT AND THE NFET SWITCHES
set x 20.6
set x [place MREAD sky130_fd_pr__nfet_01v8 $x $n_row {w 1 l 0.15 nf 1 guard 0}]
set x [place_split MSEL sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.6}] $n_row 5 {w 1.25 l 0.15 nf 1 guard 0}]
set x [place MTGN sky130_fd_pr__nfet_03v3_nvt [expr {$x + 1.5}] $n_row {w 1.5 l 0.5 nf 4 guard 0}]
set x [place MREF sky130_fd_pr__nfet_03v3_nvt [expr {$x + 0.8}] $n_row {w 1.8 l 0.5 nf 1 guard 0}]

# PFET SWITCHES
set x [place_split MRST sky130_fd_pr__pfet_01v8 [expr {$x + 1.8}] $p_row 3 {w 1.5 l 0.2 nf 1 guard 0}]
set x [place MRSTD sky130_fd_pr__pfet_01v8 [expr {$x + 0.9}] $p_row {w 2.25 l 0.2 nf 1 guard 0}]
set x [place_split MREFP sky130_fd_pr__pfet_01v8 [expr {$x + 0.9}] $p_row 2 {w 1.5 l 0.2 nf 1 guard 0}]
set vrh_well_right [expr {$x + 0.6}]
set x [place_split MTGP sky130_fd_pr__pfet_01v8 [expr {$x + 2.6}] $p_row 4 {w 1.5 l 0.2 nf 1 guard 0}]
set x [place MTIE sky130_fd_pr__pfet_01v8 [expr {$x + 0.9}] $p_row {w 0.42 l 1 nf 1 guard 0}]

# The cell's width is set by the pfet row, with room for the RANGE riser at the right.
set width [expr {ceil(($dev(MTIE,right) + 2.2) * 10) / 10.0}]

# TAPS AND WELLS
ptap 0.15 [expr {$width - 0.15}] $vss_y
set driver_well_right [expr {$dev(MP8,right) + 0.6}]
rect nwell 0.9 $well_bottom $driver_well_right $well_top
ntap 1.2 [expr {$driver_well_right - 0.3}] $tap_y
set vrh_well_left [expr {$dev(MRST,left) - 0.6}]
rect nwell $vrh_well_left $well_bottom $vrh_well_right $well_top
ntap [expr {$vrh_well_left + 0.3}] [expr {$vrh_well_right - 0.3}] $tap_y
set vdd_well_left [expr {$dev(MTGP,left) - 0.6}]
set vdd_well_right [expr {$dev(MTIE,right) + 0.6}]
rect nwell $vdd_well_left $well_bottom $vdd_well_right $well_top
ntap [expr {$vdd_well_left + 0.3}] [expr {$vdd_well_right - 0.3}] $tap_y

# DRIVER WIRING
# Each input comes in on metal2 at the left of its column; the output leaves on metal2
# at the right, and a driver that feeds a switch takes it up to that switch's track.
set in_y 6.1
foreach {index input output} $drivers {
    set cx $dev(MN$index,cx)
    set side [expr {$cx - 0.75}]
    pad_patch MN$index bottom
    pad_patch MP$index top
    vbar metal1 $cx [gate_pad_y MN$index top] [gate_pad_y MP$index bottom] 0.26
    hbar metal1 $side $cx $in_y 0.26
    via1 $side $in_y
    hbar metal1 $side [stripe MN$index 0] $n_row 0.23
    vbar metal1 $side $vss_y $n_row 0.26
    hbar metal1 $side [stripe MP$index 0] $p_row 0.23
    vbar metal1 $side $p_row $tap_y 0.26
    set out_x [expr {([stripe MN$index 1] + [stripe MP$index 1]) / 2.0}]
    via1 [stripe MN$index 1] $n_row
    via1 [stripe MP$index 1] $p_row
    vbar metal2 $out_x $n_row $p_row 0.34
    set driver_in($input) $side
    set driver_out($output) $out_x
}
foreach input {RSTH_N RSTL_N SEL WIDE} {
    vbar metal2 $driver_in($input) 0 $in_y 0.3
}
foreach output {RSTH_B RSTL_B SEL_B WIDE_B RSTH_G} {
    if {[info exists driver_in($output)]} {
        hbar metal2 $driver_out($output) $driver_in($output) $in_y 0.3
    }
}
foreach {net y} [array get track] {
    vbar metal2 $driver_out($net) $n_row [expr {max($y, $p_row)}] 0.34
    via2 $driver_out($net) $y
}

# READOUT AND SELECT
# MREAD: source VSS on the left, drain on the right. MSEL: even stripes DRAIN, odd LINE.
set low_y 2.7
set high_y 3.3
via1 [stripe MREAD 0] $low_y
set vss_x [expr {$dev(MREAD,left) - 0.5}]
hbar metal2 $vss_x [stripe MREAD 0] $low_y 0.32
via1 $vss_x $low_y
vbar metal1 $vss_x $vss_y $low_y 0.26
# Each part of MSEL has DRAIN on its left stripe and LINE on its right one.
hbar metal2 [stripe MREAD 1] [stripe MSEL_5 0] $high_y 0.32
via1 [stripe MREAD 1] $high_y
foreach part $dev(MSEL,parts) {
    via1 [stripe $part 0] $high_y
    via1 [stripe $part 1] $low_y
    pad_patch $part bottom
}
hbar metal2 [stripe MSEL_1 1] [stripe MSEL_5 1] $low_y 0.32
set line_x [expr {([stripe MSEL_2 1] + [stripe MSEL_3 0]) / 2.0}]
via2 $line_x $low_y
via3 $line_x $low_y
square metal3 $line_x $low_y 0.6

# The readout gate is PD, taken up to the PD rail.
pad_patch MREAD bottom
set read_gate_y [expr {[gate_pad_y MREAD top] + 0.4}]
gate_strap MREAD top $dev(MREAD,cx) $read_gate_y
vbar metal2 $dev(MREAD,cx) $read_gate_y $rail(PD) 0.3
via2 $dev(MREAD,cx) $rail(PD)

set sel_x [expr {$dev(MSEL,right) + 0.3}]
hbar metal1 [gate MSEL_1 0] [gate MSEL_5 0] [gate_pad_y MSEL_1 top] 0.23
gate_strap MSEL_5 top $sel_x 4.6
vbar metal2 $sel_x 4.6 $track(SEL_G) 0.3
via2 $sel_x $track(SEL_G)

# RANGE GATE NFET
# Even stripes PD, odd stripes RANGE on the metal3 rail below.
foreach k {0 2 4} {via1 [stripe MTGN $k] 3.4}
hbar metal2 [stripe MTGN 0] [stripe MREF 0] 3.4 0.32
foreach k {1 3} {
    via1 [stripe MTGN $k] $rail(RANGE)
    via2 [stripe MTGN $k] $rail(RANGE)
}
set pd_x [stripe MTGN 2]
vbar metal2 $pd_x 3.4 $rail(PD) 0.3
via2 $pd_x $rail(PD)
set wide_gate_x [expr {[stripe MTGN 0] - 0.5}]
pad_patch MTGN bottom
gate_strap MTGN top $wide_gate_x 4.6
vbar metal2 $wide_gate_x 4.6 $track(WIDE_G) 0.3
via2 $wide_gate_x $track(WIDE_G)

# REFERENCE NFET
# Stripe 0 PD, stripe 1 VRL.
via1 [stripe MREF 0] 3.4
via1 [stripe MREF 1] 2.45
vbar metal2 [stripe MREF 1] $rail(VRL) 2.45 0.3
via2 [stripe MREF 1] $rail(VRL)
set ref_gate_x [expr {[stripe MREF 1] + 0.6}]
pad_patch MREF bottom
gate_strap MREF top $ref_gate_x 4.6
vbar metal2 $ref_gate_x 4.6 $track(RSTL_B) 0.3
via2 $ref_gate_x $track(RSTL_B)

# PFET SWITCHES
# Upper line PD over every pfet; the lower line carries each device's other terminal
# down to its rail.
set p_hi [expr {$p_row + 0.45}]
set p_lo [expr {$p_row - 0.45}]
foreach {name other} {MRST VRH MREFP VRL MTGP RANGE} {
    foreach part $dev($name,parts) {
        via1 [stripe $part 0] $p_lo
        via1 [stripe $part 1] $p_hi
    }
    set first [stripe [lindex $dev($name,parts) 0] 0]
    set last [stripe [lindex $dev($name,parts) end] 0]
    hbar metal2 $first $last $p_lo 0.32
    vbar metal2 $first $rail($other) $p_lo 0.32
    via2 $first $rail($other)
}
via1 [stripe MRSTD 0] $p_hi
via1 [stripe MRSTD 1] $p_hi
hbar metal2 [stripe MRST_1 1] [stripe MTGP_4 1] $p_hi 0.32
set pd_p_x [stripe MRSTD 1]
vbar metal2 $pd_p_x $p_hi $rail(PD) 0.3
via2 $pd_p_x $rail(PD)
hbar metal3 $dev(MREAD,cx) $pd_p_x $rail(PD) 0.4

# MTIE: stripe 0 RANGE beside MTGP, stripe 1 VRH.
via1 [stripe MTIE 0] $p_row
via1 [stripe MTIE 1] $p_row
hbar metal2 [stripe MTGP_4 0] [stripe MTIE 0] $p_lo 0.32
vbar metal2 [stripe MTIE 0] $p_lo $p_row 0.32
vbar metal2 [stripe MTIE 1] $rail(VRH) $p_row 0.3
via2 [stripe MTIE 1] $rail(VRH)

# Gates come down to their tracks in the gap at the left of each device.
foreach {name net} {MRST RSTH_G MRSTD RSTH_D MREFP RSTL_G MTGP WIDE_B MTIE WIDE_G} {
    set parts [expr {[info exists dev($name,parts)] ? $dev($name,parts) : $name}]
    set first [lindex $parts 0]
    set gx [expr {$dev($name,left) - 0.45}]
    set via_y [expr {[gate_pad_y $first bottom] - 0.45}]
    foreach part $parts {pad_patch $part top}
    hbar metal1 [gate $first 0] [gate [lindex $parts end] 0] [gate_pad_y $first bottom] 0.23
    gate_strap $first bottom $gx $via_y
    vbar metal2 $gx $track($net) $via_y 0.3
    via2 $gx $track($net)
}

# TRACKS AND RAILS
foreach {net y} [array get track] {
    set ends [list $driver_out($net)]
    switch $net {
        SEL_G {lappend ends $sel_x}
        RSTL_B {lappend ends $ref_gate_x}
        WIDE_G {lappend ends $wide_gate_x [expr {$dev(MTIE,left) - 0.45}]}
        RSTH_G {lappend ends [expr {$dev(MRST,left) - 0.45}]}
        RSTH_D {lappend ends [expr {$dev(MRSTD,left) - 0.45}]}
        RSTL_G {lappend ends [expr {$dev(MREFP,left) - 0.45}]}
        WIDE_B {lappend ends [expr {$dev(MTGP,left) - 0.45}]}
    }
    hbar metal3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $y 0.3
}
foreach net {VRH VRL VDD} {
    hbar metal3 0 $width $rail($net) 0.4
}
hbar metal3 [stripe MTGN 1] [expr {$width - 1.5}] $rail(RANGE) 0.4
hbar metal4 0 $width 2.1 3.8

# Well taps to their rails
foreach {x net} [list 3.0 VDD [expr {$vrh_well_left + 0.8}] VRH [expr {$vdd_well_right - 0.8}] VDD] {
    via1 $x $tap_y
    if {$rail($net) > $tap_y} {
        vbar metal2 $x $tap_y $rail($net) 0.3
    } else {
        vbar metal2 $x $rail($net) $tap_y 0.3
    }
    via2 $x $rail($net)
}

# CAPACITORS
# The base MIM sits over the readout, the range MIMs fill the column beside it and the
# slot above. Neighbouring plates keep 1.2 um, so that no capm comes within 1.34 um of
# another plate, and metal3 straps join every bottom plate to VSS.
set mim_bottom 16.5
set mim_gap 1.2
set slots {CBASE 0 0 21.06 CRANGE1 1 0 20.38 CRANGE2 1 1 20.38 CRANGE3 1 2 20.38 CRANGE4 0 1 20.38}
set column_x {0.3 24.42}
set row_y [list $mim_bottom [expr {$mim_bottom + 21.46 + $mim_gap}] [expr {$mim_bottom + 21.46 + 20.72 + 2 * $mim_gap}]]
foreach {name col row size} $slots {
    set height [expr {$size + 0.4}]
    place $name sky130_fd_pr__cap_mim_m3_1 [lindex $column_x $col] \
        [expr {[lindex $row_y $row] + $height / 2.0}] [list w $size l $size]
    set dev($name,plate) [expr {$dev($name,left) + 0.4 + $size / 2.0}]
}

# Bottom plates: straps across the gaps, and a riser from the VSS tap row.
foreach {lower upper} {CBASE CRANGE4 CRANGE1 CRANGE2 CRANGE2 CRANGE3} {
    vbar metal3 $dev($lower,plate) [expr {$dev($lower,top) - 0.1}] [expr {$dev($upper,bottom) + 0.1}] 4.0
}
foreach {left right} {CBASE CRANGE1 CRANGE4 CRANGE2} {
    hbar metal3 [expr {$dev($left,right) - 0.1}] [expr {$dev($right,left) + 0.1}] $dev($left,cy) 4.0
}
set riser_x 0.6
set tab_y [expr {$mim_bottom - 0.6}]
vbar metal2 $riser_x $vss_y $tab_y 0.3
vbar metal3 $riser_x $tab_y [expr {$mim_bottom + 0.1}] 0.6
via1 $riser_x $vss_y
via2 $riser_x $tab_y

# Top plates: PD comes up from its rail into the base plate; RANGE comes up at the right
# edge into the first range plate, and metal4 joins the range plates through the row gaps.
set pd_tab_x [expr {$dev(MREAD,cx)}]
via3 $pd_tab_x $rail(PD)
vbar metal4 $pd_tab_x $rail(PD) [expr {$mim_bottom + 1.5}] 0.6

set riser_x [expr {$width - 1.5}]
set range_y 15.2
via2 $riser_x $rail(RANGE)
vbar metal2 $riser_x $rail(RANGE) $range_y 0.3
via2 $riser_x $range_y
via3 $riser_x $range_y
square metal3 $riser_x $range_y 0.6
hbar metal4 $dev(CRANGE1,plate) $riser_x $range_y 0.6
vbar metal4 $dev(CRANGE1,plate) $range_y [expr {$mim_bottom + 1.5}] 0.6
foreach {lower upper} {CRANGE1 CRANGE2 CRANGE2 CRANGE3} {
    vbar metal4 $dev($lower,plate) [expr {$dev($lower,top) - 1.5}] [expr {$dev($upper,bottom) + 1.5}] 0.6
}
set gap_y [expr {$dev(CRANGE4,top) + $mim_gap / 2.0}]
vbar metal4 $dev(CRANGE4,plate) [expr {$dev(CRANGE4,top) - 1.5}] $gap_y 0.6
hbar metal4 $dev(CRANGE4,plate) $dev(CRANGE2,plate) $gap_y 0.6

# PORTS
set port_x 1.0
port_label VDD metal3 $port_x $rail(VDD) 1
port_label VSS metal1 $port_x $vss_y 2
port_label PD metal4 $pd_tab_x [expr {$mim_bottom - 2.0}] 3
port_label VRH metal3 $port_x $rail(VRH) 4
port_label VRL metal3 $port_x $rail(VRL) 5
port_label LINE metal4 $port_x 2.1 6
set index 7
foreach input {RSTH_N RSTL_N SEL WIDE} {
    port_label $input metal2 $driver_in($input) 0.3 $index
    incr index
}

report_drc
select top cell
gds write karis_lane.gds
quit -noprompt
