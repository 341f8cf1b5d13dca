# Drawing primitives shared by the cell scripts. Coordinates are in um, on the 5 nm grid.

units microns
drc off

proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hbar {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# VIAS
# Cuts are painted after the wires, so that no later wire paints over a cut.

set vias {}

proc via1 {x y} {
    lappend ::vias [list $x $y metal1 0.32 metal2 0.32 via1 0.26]
}

proc via2 {x y} {
    lappend ::vias [list $x $y metal2 0.38 metal3 0.38 via2 0.28]
}

proc via3 {x y} {
    lappend ::vias [list $x $y metal3 0.40 metal4 0.40 via3 0.32]
}

proc paint_vias {} {
    foreach via $::vias {
        lassign $via x y
        foreach {layer size} [lrange $via 2 end] {
            square $layer $x $y $size
        }
    }
    set ::vias {}
}

proc stack12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc stack13 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# TAPS

proc ptap {x1 x2 y} {
    hbar psubdiff $x1 $x2 $y 1.0
    hbar locali [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.4
    hbar metal1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.6
    hbar psubdiffcont [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.17
    hbar viali [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.17
}

proc ntap {x1 x2 y} {
    hbar nsubdiff $x1 $x2 $y 1.0
    hbar locali [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.4
    hbar metal1 [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.6
    hbar nsubdiffcont [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.17
    hbar viali [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y 0.17
}

# DEVICES

# Places a kit device with its left edge at x and its centre on y, turned a quarter
# clockwise if asked, and keeps its geometry.
proc place {name device x y params {turn 0}} {
    global dev
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn} {clockwise 90}
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e [grid $dx]} elseif {$dx < 0} {move w [grid [expr {-$dx}]]}
    if {$dy > 0} {move n [grid $dy]} elseif {$dy < 0} {move s [grid [expr {-$dy}]]}
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set dev($name,left) $x1
    set dev($name,right) $x2
    set dev($name,bottom) $y1
    set dev($name,top) $y2
    set dev($name,cx) [expr {($x1 + $x2) / 2.0}]
    set dev($name,cy) [expr {($y1 + $y2) / 2.0}]
    foreach {key value} $params {set dev($name,$key) $value}
    set dev($name,pad) [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    return $x2
}

# A wide short-channel device is drawn as separate single-finger devices side by side,
# because the generator staggers the gate contacts of short fingers. Returns the right edge.
proc place_split {name device x y count params} {
    global dev
    for {set k 1} {$k <= $count} {incr k} {
        set x [expr {[place ${name}_$k $device $x $y $params] + 0.3}]
    }
    set dev($name,parts) [lmap k [lsort -integer [lrange {1 2 3 4 5 6 7 8} 0 [expr {$count - 1}]]] {set k ${name}_$k}]
    set dev($name,left) $dev(${name}_1,left)
    set dev($name,right) $dev(${name}_$count,right)
    return [expr {$x - 0.3}]
}

# Source or drain stripe k and gate k of a placed MOSFET
proc stripe {name k} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    return [expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * $pitch}]
}

proc gate {name k} {
    global dev
    set pitch [expr {$dev($name,l) + 0.29}]
    return [expr {$dev($name,cx) + ($k + 0.5 - $dev($name,nf) / 2.0) * $pitch}]
}

# Gate contacts sit beyond the channel, a little farther on a pfet.
proc gate_pad_y {name side} {
    global dev
    set edge [expr {$dev($name,w) / 2.0 + $dev($name,pad)}]
    return [expr {$dev($name,cy) + ($side eq "top" ? $edge : -$edge)}]
}

# Joins the gate contacts of one end with metal1 and brings them out to a via at (x, y).
proc gate_strap {name side x y} {
    global dev
    set pad [gate_pad_y $name $side]
    set first [expr {[gate $name 0] - 0.13}]
    set last [expr {[gate $name [expr {$dev($name,nf) - 1}]] + 0.13}]
    hbar metal1 [expr {min($first - 0.07, $x - 0.2)}] [expr {max($last + 0.07, $x + 0.2)}] $pad 0.23
    vbar metal1 $x $pad $y 0.32
    via1 $x $y
    return $x
}

# PORTS

proc port_label {name layer x y index} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# DRC

# A gate contact left unwired is too small alone, so it gets a patch of metal1.
proc pad_patch {name side} {
    set last [expr {$::dev($name,nf) - 1}]
    hbar metal1 [expr {[gate $name 0] - 0.2}] [expr {[gate $name $last] + 0.2}] [gate_pad_y $name $side] 0.23
}

# Prints every rule that the cell breaks, with a count, so that the build log shows them.
proc report_drc {} {
    paint_vias
    select top cell
    drc check
    drc catchup
    set count [drc count total]
    puts "drc: $count"
    foreach {rule boxes} [drc listall why] {
        puts "drc rule: $rule ([llength $boxes])"
        foreach box [lrange $boxes 0 7] {puts "    [lrange $box 0 3]"}
    }
}
