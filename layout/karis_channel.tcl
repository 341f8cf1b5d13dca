source [file join [file dirname [file normalize [info script]]] draw.tcl]

# LEAVES
# Each leaf is read from the GDS that its own script wrote. The lanes sit in a row by
# translation only, with a dummy lane at each end; the other blocks follow in signal order.
set leaves {karis_lane karis_conveyor karis_memories karis_divider karis_bias}
foreach cell $leaves {
    gds read $cell.gds
}

proc leaf_box {cell} {
    load $cell
    select top cell
    set box [select bbox]
    select clear
    return $box
}

# Centre and layer of a leaf's pin, in its own coordinates
proc leaf_pin {cell name} {
    load $cell
    set layer [goto $name]
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $layer]
}

foreach cell $leaves {
    set bbox($cell) [leaf_box $cell]
}

load karis_channel

# Places a leaf with its box's lower left corner at (x, 0) and returns its right edge.
proc place_leaf {instance cell x} {
    global bbox offset
    lassign $bbox($cell) x1 y1 x2 y2
    box [grid $x] [grid 0] [grid $x] [grid 0]
    getcell $cell
    identify $instance
    select clear
    set offset($instance) [list [expr {$x - $x1}] [expr {-$y1}]]
    set offset($instance,cell) $cell
    return [expr {$x + $x2 - $x1}]
}

# A pin's place in the channel, brought down to metal2 unless link is 0
proc pin {instance name {link 1}} {
    global offset
    lassign [leaf_pin $offset($instance,cell) $name] x y layer
    lassign $offset($instance) dx dy
    load karis_channel
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    if {!$link} {
        return [list $x $y]
    }
    switch $layer {
        metal1 {via1 $x $y}
        metal2 {}
        metal3 {via2 $x $y}
        metal4 {via3 $x $y; via2 $x $y; square metal3 $x $y 0.6}
        default {error "pin $name of $instance is on $layer"}
    }
    return [list $x $y]
}

# LANE ROW
# Lanes abut on their own width, over which their rails, LINE and tap row run.
set lane_instances {xlane_dummy_left xlane0 xlane1 xlane2 xlane3 xlane_dummy_right}
set pitch [expr {[lindex $bbox(karis_lane) 2] - [lindex $bbox(karis_lane) 0]}]
set x 0.0
foreach instance $lane_instances {
    place_leaf $instance karis_lane $x
    set x [expr {$x + $pitch}]
}
set row_right $x

# BLOCKS
set gap 3.0
set x [place_leaf xconveyor karis_conveyor [expr {$row_right + $gap}]]
set x [place_leaf xmemories karis_memories [expr {$x + 4.0}]]
set x [place_leaf xdivider karis_divider [expr {$x + 4.0}]]
set right [place_leaf xbias karis_bias [expr {$x + 4.0}]]

# ROUTING CHANNEL
# Nets between blocks run on metal3 buses below the row; every pin drops to its bus on
# metal2. Ports of the channel are met at the bottom edge or at a bus's left end.
set buses {VSS VDD VRH VRL WIDE line_sense vy ibc mem_in ibm num den unit ibd conveyor_d memory_cascode}
set bus_y0 -2.0
set bus_pitch 0.8
set index 0
foreach net $buses {
    set bus($net) [expr {$bus_y0 - $bus_pitch * $index}]
    incr index
}
set bottom [expr {$bus($net) - 2.0}]
set left -4.0

# Joins a pin to a bus: metal2 down from the pin, via2 on the bus, and the bus end stretched.
proc to_bus {net x y} {
    global bus reach
    vbar metal2 $x $bus($net) $y 0.3
    via2 $x $bus($net)
    lappend reach($net) $x
}

proc to_port {name x y} {
    global bottom
    vbar metal2 $x $bottom $y 0.3
    port_label $name metal2 $x [expr {$bottom + 0.3}] [port_index $name]
}

set port_order {VDD VSS VRH VRL IREF WIDE PD0 PD1 PD2 PD3
    RSTH_N0 RSTH_N1 RSTH_N2 RSTH_N3 RSTL_N0 RSTL_N1 RSTL_N2 RSTL_N3
    SEL0 SEL1 SEL2 SEL3 SA SB SC OUT_EN OUT FS}
proc port_index {name} {
    return [expr {[lsearch -exact $::port_order $name] + 1}]
}

# LANE WIRING
# The lanes' tap rows stop short of their edges; metal1 joins them into one VSS rail.
# Their rails run on to the left of the row and down to their buses.
set lane_y [lindex $offset(xlane0) 1]
hbar metal1 -3.6 [expr {$row_right - 0.2}] [expr {$lane_y + 0.6}] 0.6
foreach {net y x} {VDD 12.9 -2.8 VRH 1.0 -1.8 VRL 1.7 -1.0} {
    set y [expr {$lane_y + $y}]
    hbar metal3 [expr {$x - 0.2}] 0.2 $y 0.4
    via2 $x $y
    to_bus $net $x $y
}
via1 -3.4 [expr {$lane_y + 0.6}]
to_bus VSS -3.4 [expr {$lane_y + 0.6}]

foreach instance $lane_instances {
    lassign [pin $instance RSTH_N] rsth_x rsth_y
    lassign [pin $instance RSTL_N] rstl_x rstl_y
    lassign [pin $instance SEL] sel_x sel_y
    lassign [pin $instance WIDE] wide_x wide_y
    if {[string match xlane_dummy* $instance]} {
        # Dummy lanes stay in reset, unselected and narrow.
        to_bus VSS $rsth_x $rsth_y
        to_bus VDD $rstl_x $rstl_y
        to_bus VSS $sel_x $sel_y
        to_bus VSS $wide_x $wide_y
        continue
    }
    set lane [string index $instance end]
    to_port RSTH_N$lane $rsth_x $rsth_y
    to_port RSTL_N$lane $rstl_x $rstl_y
    to_port SEL$lane $sel_x $sel_y
    to_bus WIDE $wide_x $wide_y
    lassign [pin $instance PD 0] pd_x pd_y
    port_label PD$lane metal4 $pd_x $pd_y [port_index PD$lane]
}

# LINE
# The lanes' metal4 bus runs on into the conveyor's X; XS senses it in the gap.
set line_y [expr {$lane_y + 2.1}]
hbar metal4 [expr {$row_right - 0.5}] [expr {$row_right + $gap + 0.5}] $line_y 3.8
set sense_x [expr {$row_right + $gap / 2.0}]
via3 $sense_x $line_y
via2 $sense_x $line_y
square metal3 $sense_x $line_y 0.6
to_bus line_sense $sense_x $line_y

# BLOCK WIRING
foreach {instance pins} {
    xconveyor {VDD VDD VSS VSS X {} Y vy Z mem_in IBC ibc XS line_sense D conveyor_d DS conveyor_d}
    xmemories {VDD VDD VSS VSS IN mem_in NUM num DEN den IBM ibm LOOP_S mem_in CASC_D memory_cascode CASC_G memory_cascode}
    xdivider {VDD VDD VSS VSS NUM num DEN den UNIT unit OUT OUT IBD ibd}
    xbias {VDD VDD VSS VSS IREF IREF VRH VRH VY vy UNIT unit FS FS IBC ibc IBM ibm IBD ibd}
} {
    foreach {name net} $pins {
        if {$net eq ""} continue
        lassign [pin $instance $name] px py
        if {$net in $buses} {
            to_bus $net $px $py
        } else {
            to_port $net $px $py
        }
    }
}
foreach name {SA SB SC OUT_EN} {
    lassign [pin xmemories $name] px py
    to_port $name $px $py
}

# BUSES
foreach net $buses {
    if {![info exists reach($net)]} {
        error "bus $net reaches no pin"
    }
    set xs $reach($net)
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in {VSS VDD VRH VRL WIDE}} {
        set x1 $left
        port_label $net metal3 [expr {$left + 0.3}] $bus($net) [port_index $net]
    }
    hbar metal3 [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $bus($net) 0.4
    if {$net ni {VSS VDD VRH VRL WIDE line_sense}} {
        box [grid [expr {$x1 + 0.1}]] [grid [expr {$bus($net) - 0.1}]] [grid [expr {$x1 + 0.3}]] [grid [expr {$bus($net) + 0.1}]]
        label $net c metal3
    }
}
box [grid [expr {$sense_x - 0.1}]] [grid [expr {$line_y - 0.1}]] [grid [expr {$sense_x + 0.1}]] [grid [expr {$line_y + 0.1}]]
label line c metal4

report_drc
select top cell
gds write karis_channel.gds
quit -noprompt
