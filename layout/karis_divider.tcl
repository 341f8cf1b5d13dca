source [file join [file dirname [file normalize [info script]]] draw.tcl]
load karis_divider

# Every stripe and gate of a dummy goes to the tap above it.
proc dummy_tie {name tap} {
    global dev
    set pad [gate_pad_y $name top]
    set x1 [stripe $name 0]
    set x2 [stripe $name $dev($name,nf)]
    rect metal1 [expr {$x1 - 0.115}] [expr {$dev($name,cy) + $dev($name,w) / 2.0 - 0.3}] \
        [expr {$x2 + 0.115}] [expr {$pad + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] $pad [expr {$x2 + 0.115}] $tap
}

# BUS HEIGHTS
# Metal2 runs across the fingers at one height for each net, and each stripe
# takes a via to its own net only.
array set bus {
    r     8.5
    NUM   6.0
    s     3.5
    xo    1.0
    xu   -1.5
    UNIT -4.0
    o    -6.5
    DEN  -9.0
    m    -9.0
}
set bus_width 0.8
set gate_top 11.3
set gate_bottom -11.3
set tap_top 12.7
set tap_bottom -12.7

# TRANSLINEAR ROW
# ABCD DCBA with a dummy at each end. A is MNUM, B MDEN, C MUNIT, D MOUT; each
# device is two halves of five 20 um fingers. The second half is mirrored, so
# its even stripes are drains.
set loop {w 20 l 0.5 nf 5 guard 0}
set row {
    DUMMY_L dummy
    MNUM_1 MNUM
    MDEN_1 MDEN
    MUNIT_1 MUNIT
    MOUT_1 MOUT
    MOUT_2 MOUT
    MUNIT_2 MUNIT
    MDEN_2 MDEN
    MNUM_2 MNUM
    DUMMY_R dummy
}
array set source {MNUM r MDEN r MUNIT s MOUT s}
array set drain {MNUM NUM MDEN DEN MUNIT xu MOUT xo}
array set gate_net {MNUM top MDEN bottom MUNIT bottom MOUT top}

set x 0.0
foreach {name role} $row {
    if {$role eq "dummy"} {
        set x [place $name sky130_fd_pr__nfet_01v8 $x 0 {w 20 l 0.5 nf 2 guard 0}]
    } else {
        set x [place $name sky130_fd_pr__nfet_01v8 $x 0 $loop]
    }
    set x [expr {$x + 0.76}]
}

foreach {name role} $row {
    if {$role eq "dummy"} {
        dummy_tie $name $tap_top
        continue
    }
    set mirrored [string match *_2 $name]
    for {set k 0} {$k <= 5} {incr k} {
        set is_source [expr {($k % 2 == 0) != $mirrored}]
        set net [expr {$is_source ? $source($role) : $drain($role)}]
        via1 [stripe $name $k] $bus($net)
    }
    if {$gate_net($role) eq "top"} {
        gate_strap $name top [gate $name [expr {$dev($name,nf) / 2}]] $gate_top
    } else {
        gate_strap $name bottom [gate $name [expr {$dev($name,nf) / 2}]] $gate_bottom
    }
}
set row_left $dev(DUMMY_L,left)
set row_right $dev(DUMMY_R,right)
set first [stripe MNUM_1 0]
set last [stripe MNUM_2 5]

# CASCODES, BIAS DIODE AND TAIL
# Same sizes as the schematic. MB2 is split in two 20 um fingers to fit the row
# height, and the lvt devices keep 2 um from the row for the implant edge.
set x [expr {$row_right + 2.0}]
set x [place MCU sky130_fd_pr__nfet_01v8_lvt $x 0 {w 20 l 0.5 nf 1 guard 0}]
set x [place MCO sky130_fd_pr__nfet_01v8_lvt [expr {$x + 1.0}] 0 {w 20 l 0.5 nf 1 guard 0}]
set x [place MB2 sky130_fd_pr__nfet_01v8_lvt [expr {$x + 1.0}] 0 {w 20 l 1 nf 2 guard 0}]
set x [place MT sky130_fd_pr__nfet_01v8 [expr {$x + 2.0}] 0 {w 10 l 1 nf 1 guard 0}]

via1 [stripe MCU 0] $bus(xu)
via1 [stripe MCU 1] $bus(UNIT)
via1 [stripe MCO 0] $bus(xo)
via1 [stripe MCO 1] $bus(o)
via1 [stripe MB2 0] $bus(m)
via1 [stripe MB2 2] $bus(m)
via1 [stripe MT 1] $bus(s)

gate_strap MCU top [gate MCU [expr {$dev(MCU,nf) / 2}]] $gate_top
gate_strap MCO top [gate MCO [expr {$dev(MCO,nf) / 2}]] $gate_top
set ibd_x [gate_strap MB2 top [gate MB2 [expr {$dev(MB2,nf) / 2}]] $gate_top]

# MB2 is a diode: its drain stripe meets the gate strap.
vbar metal1 [stripe MB2 1] [expr {$dev(MB2,w) / 2.0 - 0.3}] [gate_pad_y MB2 top] 0.23

# The tail gate comes up between the stripes to the UNIT bus.
set mt_gate [gate MT 0]
vbar metal1 $mt_gate [expr {[gate_pad_y MT bottom] - 0.115}] [expr {$bus(UNIT) + 0.16}] 0.32
via1 $mt_gate $bus(UNIT)

# OUTPUT MIRROR
# Two 8 um fingers each, in their own n-well rings on VDD
set x [place MPO0 sky130_fd_pr__pfet_01v8_lvt [expr {$x + 3.0}] 0 \
    {w 8 l 4 nf 2 guard 1 viagl 100 viagr 100}]
set x [place MPO1 sky130_fd_pr__pfet_01v8_lvt [expr {$x + 1.5}] 0 \
    {w 8 l 4 nf 2 guard 1 viagl 100 viagr 100}]

set vdd_y 2.0
set out_y -2.0
set pgate_y 4.42
foreach name {MPO0 MPO1} {
    set cx $dev($name,cx)
    foreach xv [list [expr {$cx - 4.86}] [stripe $name 0] [stripe $name 2] [expr {$cx + 4.86}]] {
        via1 $xv $vdd_y
    }
    via1 [gate $name 0] $pgate_y
    via1 [gate $name 1] $pgate_y
}
hbar metal2 [expr {$dev(MPO0,cx) - 4.86}] [expr {$dev(MPO1,cx) + 4.86}] $vdd_y 0.5

# MPO0 is a diode: its drain stripe meets both gate contacts.
rect metal1 [expr {$dev(MPO0,cx) - 0.3}] 3.95 [expr {$dev(MPO0,cx) + 0.3}] 4.435

via1 [stripe MPO1 1] $out_y
set out_end [expr {$dev(MPO1,right) + 1.0}]
hbar metal2 [stripe MPO1 1] $out_end $out_y 0.5

set o_x [expr {$dev(MPO0,left) - 0.8}]
hbar metal2 $o_x [gate MPO1 1] $pgate_y 0.4
vbar metal2 $o_x $bus(o) $pgate_y 0.5

# SUBSTRATE TAPS
set tap_left [expr {$row_left - 5.0}]
set tap_right [expr {$dev(MT,right) + 1.0}]
ptap $tap_left $tap_right $tap_top
ptap $tap_left $tap_right $tap_bottom
vbar metal1 [expr {$tap_left + 0.5}] $tap_bottom $tap_top 0.6

# The tail source crosses the buses to the bottom tap on metal3.
set mt_source [stripe MT 0]
stack12 $mt_source -1.5
vbar metal3 $mt_source $tap_bottom -1.5 0.4
stack12 $mt_source $tap_bottom

# BIAS RESISTORS
# RB and RR are single straight bars under the row, with their r ends stacked on
# one metal3 riser. RB is not folded, because each extra bar end would add its
# contact resistance (7% on RB) where LVS, which merges series bars, can't see it.
set r_x [expr {$first - 1.0}]
set rb_y [expr {$tap_bottom - 3.3}]
set rr_y [expr {$rb_y - 2.6}]
# Contact pads sit 1 um beyond each end of the body, and the bars lie along x.
proc pad {name side} {
    global dev
    set offset [expr {$dev($name,l) / 2.0 + 1.0}]
    return [expr {$dev($name,cx) + ($side eq "right" ? $offset : -$offset)}]
}
place RB sky130_fd_pr__res_high_po_0p35 [expr {$r_x - 1.08}] $rb_y {w 1.0 l 80 wmax 1.0 guard 0} 1
place RR sky130_fd_pr__res_high_po_0p35 [expr {$r_x - 1.08}] $rr_y {w 1.0 l 16 wmax 1.0 guard 0} 1

via2 $r_x $bus(r)
vbar metal3 $r_x $rr_y $bus(r) 0.4
stack12 [pad RB left] $rb_y
stack12 [pad RR left] $rr_y

set m_x [pad RB right]
via1 $m_x $rb_y
vbar metal2 $m_x $rb_y $bus(m) 0.5

set rr_vss [pad RR right]
vbar metal1 $rr_vss $rr_y $tap_bottom 0.6

# UNIT CAPACITOR
# Bottom plate (metal3) on VSS, top plate (metal4) on UNIT. The generator stops a
# side at 30 um, so wmax and lmax are raised for the schematic's 32 um. The UNIT
# riser keeps 1.34 um from the cap layer.
set unit_x [expr {$dev(MCO,cx)}]
set cap_right [expr {$unit_x + 3.0}]
set cap_bottom 16.0
place CU sky130_fd_pr__cap_mim_m3_1 [expr {$cap_right - 33.86}] [expr {$cap_bottom + 16.2}] \
    {w 32 l 32 wmax 32 lmax 32}
set riser_top 14.2
via2 $unit_x $bus(UNIT)
vbar metal3 $unit_x $bus(UNIT) $riser_top 0.6
via3 $unit_x $riser_top
vbar metal4 $unit_x $riser_top [expr {$cap_bottom + 1.5}] 0.6

set plate_x [expr {$dev(CU,left) + 2.0}]
vbar metal3 $plate_x $tap_top [expr {$cap_bottom + 0.1}] 1.0
stack12 $plate_x $tap_top

# BUSES
hbar metal2 [expr {$row_left - 1.5}] [expr {$last + 0.3}] $gate_top 0.6
hbar metal2 [expr {[gate MCU 0] - 0.3}] [expr {$ibd_x + 0.3}] $gate_top 0.6
hbar metal2 [expr {$row_left - 3.0}] [expr {$last + 0.3}] $gate_bottom 0.6

hbar metal2 [expr {$r_x - 0.3}] [expr {$last + 0.3}] $bus(r) $bus_width
hbar metal2 [expr {$row_left - 1.5}] [expr {$last + 0.3}] $bus(NUM) $bus_width
hbar metal2 [expr {$first - 0.3}] [expr {[stripe MT 1] + 0.3}] $bus(s) $bus_width
hbar metal2 [expr {$first - 0.3}] [expr {[stripe MCO 0] + 0.3}] $bus(xo) $bus_width
hbar metal2 [expr {$first - 0.3}] [expr {[stripe MCU 0] + 0.3}] $bus(xu) $bus_width
hbar metal2 [expr {[stripe MCU 1] - 0.3}] [expr {$mt_gate + 0.3}] $bus(UNIT) $bus_width
hbar metal2 [expr {[stripe MCO 1] - 0.3}] [expr {$o_x + 0.25}] $bus(o) $bus_width
hbar metal2 [expr {$row_left - 3.0}] [expr {$last + 0.3}] $bus(DEN) $bus_width
hbar metal2 [expr {[stripe MB2 0] - 0.3}] [expr {$m_x + 0.25}] $bus(m) $bus_width

vbar metal2 [expr {$row_left - 1.5}] $bus(NUM) $gate_top 0.5
vbar metal2 [expr {$row_left - 3.0}] $gate_bottom $bus(DEN) 0.5

# PORTS
# Every port drops on metal3 to a pin at the bottom edge, where the channel's routes arrive.
select top cell
set bottom [lindex [select bbox] 1]
select clear
set vdd_x [expr {$dev(MPO1,cx) + 4.86}]
set out_x [expr {$out_end - 0.3}]
set vss_x [expr {$tap_left + 0.5}]
stack12 $vss_x $tap_bottom
foreach {name x y index} [list \
    VDD $vdd_x $vdd_y 1 \
    VSS $vss_x $tap_bottom 2 \
    NUM [expr {$row_left - 1.5}] $bus(NUM) 3 \
    DEN [expr {$row_left - 3.0}] $bus(DEN) 4 \
    UNIT $unit_x $bus(UNIT) 5 \
    OUT $out_x $out_y 6 \
    IBD $ibd_x $gate_top 7] {
    if {$name ni {VSS UNIT}} {via2 $x $y}
    vbar metal3 $x $bottom $y 0.4
    port_label $name metal3 $x [expr {$bottom + 0.3}] $index
}

report_drc
select top cell
gds write karis_divider.gds
quit -noprompt
