source [file join [file dirname [file normalize [info script]]] draw.tcl]
load karis_memories

# The generator re-centres a device that has gate contacts at one end only. This puts
# the centre of the diffusion on y.
proc place_at {name device x y params} {
    global dev
    array set option $params
    set shift 0
    if {[info exists option(botc)]} {
        set shift [expr {[string match *nfet* $device] ? 0.155 : 0.095}]
    } elseif {[info exists option(topc)]} {
        set shift [expr {[string match *nfet* $device] ? -0.155 : -0.095}]
    }
    set right [place $name $device $x [expr {$y + $shift}] $params]
    set dev($name,cy) $y
    return $right
}

# Diffusion edges of a placed MOSFET
proc top_of {name} {
    global dev
    return [expr {$dev($name,cy) + $dev($name,w) / 2.0}]
}

proc bottom_of {name} {
    global dev
    return [expr {$dev($name,cy) - $dev($name,w) / 2.0}]
}

# Stripe k of a placed device carried on in metal1 to y
proc tie {name k y} {
    global dev
    set x [stripe $name $k]
    set end [expr {$y > $dev($name,cy) ? [top_of $name] - 0.1 : [bottom_of $name] + 0.1}]
    vbar metal1 $x $end $y 0.23
}

# Metal1 across the channel of a device whose stripes are all one net
proc bridge {name} {
    global dev
    set half [expr {$dev($name,w) / 2.0 - 0.1}]
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {$dev($name,cy) - $half}] \
        [expr {[stripe $name $dev($name,nf)] + 0.115}] [expr {$dev($name,cy) + $half}]
}

# A via stack up to metal4, with enough metal3 around it for the minimum area
proc stack14 {x y} {
    stack13 $x $y
    square metal3 $x $y 0.6
}

proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
    square metal3 $x $y 0.6
}

proc bus2 {x1 x2 y} {
    hbar metal2 [expr {min($x1, $x2) - 0.16}] [expr {max($x1, $x2) + 0.16}] $y 0.32
}

proc riser2 {x y1 y2} {
    vbar metal2 $x [expr {min($y1, $y2) - 0.16}] [expr {max($y1, $y2) + 0.16}] 0.32
}

proc bus3 {x1 x2 y} {
    hbar metal3 [expr {min($x1, $x2) - 0.2}] [expr {max($x1, $x2) + 0.2}] $y 0.4
}

proc riser3 {x y1 y2} {
    vbar metal3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
}

# A pin riser stops at the bottom edge.
proc pin3 {x y} {
    vbar metal3 $x 0 [expr {$y + 0.2}] 0.4
}

# FLOOR PLAN
# Columns of the core at one pitch: a dummy column, A, B, C and a dummy column. Each
# memory is the same drawing placed by translation, so A and C stand around B with the
# same neighbours, and the gate MIMs lie in one row over the columns.
set pitch 24.0
set core_x 6.0
set core_y 35.6
set cg_y [expr {$core_y + 26.0}]
# Channel tracks on metal2 between the J row and the core; verticals are metal3.
array set track {
    VCP 33.9 VBP 33.1 IN 32.3 j_b 31.5 j_c 30.7 LOOP_S 29.9 CASC_D 29.1 CASC_G 28.3
    NUM 27.5 DEN 26.7 jog1 25.9 jog2 25.1 jog3 24.3 jog4 23.5
}
set jy 19.9
array set j_jog [list a [expr {$jy + 2.0}] b $track(j_b) c $track(j_c)]
set island_vdd_y [expr {$core_y + 25.2}]
array set jog {
    smp,a jog1 smpn,a jog2
    smp,b jog1 smpn,b jog2 con,b jog1 conn,b jog2
    smp,c jog1 smpn,c jog2 con,c jog4 conn,c jog3
}

proc column_x {k} {
    return [expr {$::core_x + $k * $::pitch}]
}

# MEMORY CELL
# Rows from the bottom: the pfet row (MPC in its own well on j, then MPA and the
# transmission gate pfets on VDD), the VSS tap, the nfet row (M1, M2, M3, the
# transmission gate nfets and the cascode MIM over them) and the switch row under the
# gate MIM. Where a net leaves the cell is kept in pin(NET,cell).
proc memory {cell x y nets} {
    global dev pin
    array set net $nets

    # PFET ROW
    set p_cy [expr {$y + 2.0}]
    set p_bar [expr {$y - 0.32}]
    place_at MPC$cell sky130_fd_pr__pfet_01v8 [expr {$x + 0.7}] $p_cy {w 4 l 0.5 nf 13 guard 0 topc 0}
    # MPA is a quarter unit (W 1), its drain contact clear above the t bus
    place_at MPA$cell sky130_fd_pr__pfet_01v8 [expr {$x + 13.8}] [expr {$p_cy - 1.0}] {w 1 l 4 nf 1 guard 0 topc 0}
    if {$net(tg)} {
        place_at MPI$cell sky130_fd_pr__pfet_01v8 [expr {$x + 19.2}] [expr {$y + 1.0}] {w 2 l 0.15 nf 1 guard 0 topc 0}
        place_at MPO$cell sky130_fd_pr__pfet_01v8 [expr {$x + 20.7}] $p_cy {w 4 l 0.15 nf 1 guard 0 topc 0}
    }
    set ntap_y [expr {$y + 4.9}]
    set j_left [expr {$dev(MPC$cell,left) - 0.4}]
    set j_right [expr {$dev(MPC$cell,right) + 0.4}]
    rect nwell $j_left [expr {$y - 0.7}] $j_right [expr {$ntap_y + 0.7}]
    ntap [expr {$j_left + 0.25}] [expr {$j_right - 0.25}] $ntap_y
    set vdd_left [expr {$dev(MPA$cell,left) - 0.4}]
    set vdd_right [expr {$x + 22.2}]
    rect nwell $vdd_left [expr {$y - 0.7}] $vdd_right [expr {$ntap_y + 0.7}]
    ntap [expr {$vdd_left + 0.25}] [expr {$vdd_right - 0.25}] $ntap_y

    # MPC: j on the even stripes, up to its own well tap; t on the odd ones
    set t_y [expr {$y + 0.8}]
    for {set k 0} {$k <= 13} {incr k 2} {tie MPC$cell $k $ntap_y}
    for {set k 1} {$k <= 13} {incr k 2} {via1 [stripe MPC$cell $k] $t_y}
    hbar metal1 [expr {[gate MPC$cell 0] - 0.2}] [expr {[gate MPC$cell 12] + 0.2}] $p_bar 0.23
    set pin(VCP,$cell) [gate MPC$cell 6]
    via1 $pin(VCP,$cell) $p_bar

    # MPA: VDD up to the tap, c on its drain, VBP on its gate
    tie MPA$cell 0 $ntap_y
    set c_p [stripe MPA$cell 1]
    via1 $c_p [expr {$y + 1.3}]
    set pin(VBP,$cell) $dev(MPA$cell,cx)
    vbar metal1 $pin(VBP,$cell) $p_bar [gate_pad_y MPA$cell bottom] 0.23
    via1 $pin(VBP,$cell) $p_bar

    # NFET ROW
    set ptap_y [expr {$y + 6.8}]
    set n_top [expr {$y + 19.3}]
    set n_bar [expr {$n_top + 0.275}]
    ptap [expr {$x + 0.4}] [expr {$x + 22.2}] $ptap_y
    # M3 is two fingers of 10 um at L 0.5 (W/L 40) on the quarter-unit load, deep enough in
    # weak inversion to hold the memory drain near 0.29 V at ff_hot. M2 is short for a low
    # V_DSAT, so the terminal keeps its current with NUM near 0.33 V.
    foreach {name device dx w l nf} [list \
        M1 nfet_01v8_lvt 0.8 6 4 1 \
        M2 nfet_01v8_lvt 6.0 10 0.25 1 \
        M3 nfet_01v8_lvt 7.9 10 0.5 2] {
        place_at $name$cell sky130_fd_pr__$device [expr {$x + $dx}] [expr {$n_top - $w / 2.0}] \
            [list w $w l $l nf $nf guard 0 botc 0]
    }
    tie M1$cell 0 $ptap_y
    tie M3$cell 0 $ptap_y
    tie M3$cell 2 $ptap_y
    hbar metal1 [expr {$x + 0.85}] [expr {[gate M1$cell 0] + 1.95}] $n_bar 0.23

    # d: M1 drain to M2 source in metal1, then over to the M3 gate on metal2
    set d_y [expr {$n_top - 1.0}]
    hbar metal1 [stripe M1$cell 1] [stripe M2$cell 0] $d_y 0.26
    set m3_gate [gate_strap M3$cell top [gate M3$cell 0] $n_bar]
    via1 [stripe M2$cell 0] $d_y
    if {$net(d) eq "own"} {
        bus2 [stripe M2$cell 0] $m3_gate $d_y
        riser2 $m3_gate $d_y $n_bar
    }

    # c: M2 gate, M3 drain and MPA drain, into the top plate of CC
    set c_y [expr {$n_top + 1.0}]
    # The short M2 brings its stripes close under the gate via, which sits a little high.
    set m2_gate $dev(M2$cell,cx)
    set m2_via [expr {$n_bar + 0.05}]
    via1 $m2_gate $m2_via
    riser2 $m2_gate $m2_via $c_y
    # The M3 drain goes right to the stack and rises there, clear of the riser to the M3 gate.
    set c_x [stripe M3$cell 1]
    set c_low [expr {$n_top - 2.5}]
    via1 $c_x $c_low
    set c_stack [expr {$x + 11.9}]
    riser2 $c_stack $c_low $c_y
    bus2 $m2_gate $c_stack $c_y
    bus2 $c_x $c_stack $c_low
    stack24 $c_stack $c_low
    place CC$cell sky130_fd_pr__cap_mim_m3_1 [expr {$x + 13.9}] [expr {$y + 16.4}] {w 6 l 6}
    hbar metal4 $c_stack [expr {$dev(CC$cell,left) + 2.0}] $c_low 0.6
    set cc_vss [expr {$x + 15.5}]
    stack12 $cc_vss [expr {$y + 6.8}]
    riser3 $cc_vss [expr {$y + 6.8}] [expr {$dev(CC$cell,bottom) + 0.1}]
    riser2 $c_p [expr {$y + 1.3}] [expr {$y + 8.3}]
    bus2 $c_p $c_stack [expr {$y + 8.3}]
    riser2 $c_stack [expr {$y + 8.3}] $c_low

    # t: odd MPC stripes up to the M2 drain
    set t_x [stripe M2$cell 1]
    set t_up [expr {$n_top - 6.0}]
    via1 $t_x $t_up
    riser2 $t_x $t_y $t_up

    # TRANSMISSION GATES
    # MNI and MPI join t to IN, MNO and MPO join t to the output, gates on con and conn.
    if {$net(tg)} {
        bus2 [stripe MPC$cell 1] [stripe MPO$cell 0] $t_y
        place_at MNI$cell sky130_fd_pr__nfet_01v8_lvt [expr {$x + 19.2}] [expr {$y + 9.0}] {w 2 l 0.15 nf 1 guard 0 botc 0}
        place_at MNO$cell sky130_fd_pr__nfet_01v8_lvt [expr {$x + 20.7}] [expr {$y + 10.0}] {w 4 l 0.15 nf 1 guard 0 botc 0}
    } else {
        bus2 [stripe MPC$cell 1] [stripe MPC$cell 13] $t_y
    }

    # SWITCH ROW
    # MNS has staggered gate contacts, so a poly strap joins its first finger to the
    # contact of the second. The phase lines leave above the row, the switch source s
    # below it.
    set s_cy [expr {$y + 21.6}]
    place MND$cell sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] $s_cy [list w $net(mnd) l 0.15 nf 1 guard 0]
    place MNS$cell sky130_fd_pr__nfet_01v8_lvt [expr {$x + 2.0}] $s_cy {w 1 l 0.15 nf 2 guard 0}
    place_at MPS$cell sky130_fd_pr__pfet_01v8_lvt [expr {$x + 4.3}] $s_cy {w 1 l 0.35 nf 2 guard 0 botc 0}
    place_at MPD$cell sky130_fd_pr__pfet_01v8_lvt [expr {$x + 6.6}] $s_cy [list w $net(mpd) l 0.35 nf 1 guard 0 botc 0]
    set island_left [expr {$x + 4.1}]
    set island_right [expr {$x + 9.4}]
    set tap_y [expr {$s_cy + 3.0}]
    rect nwell $island_left [expr {$s_cy - 1.0}] $island_right [expr {$tap_y + 0.7}]
    ntap [expr {$island_left + 0.35}] [expr {$island_right - 0.35}] $tap_y
    ptap [expr {$x + 0.4}] [expr {$island_left - 0.6}] $tap_y
    set island_x [expr {$island_right - 0.6}]
    vbar metal1 $island_x $tap_y $::island_vdd_y 0.3
    via1 $island_x $::island_vdd_y
    stack12 [expr {$x + 2.5}] $tap_y
    riser3 [expr {$x + 2.5}] $tap_y [expr {$::cg_y + 0.1}]

    # Supplies of the pfet and nfet rows on the metal4 lines
    stack14 [expr {$x + 20.6}] $ntap_y
    stack14 [expr {$x + 3.0}] $ptap_y

    set ns0 [expr {$dev(MNS$cell,left) + 0.145}]
    set ns1 [expr {$ns0 + 0.48}]
    set ns2 [expr {$ns0 + 0.96}]
    set ng0 [expr {$ns0 + 0.24}]
    set ng1 [expr {$ns0 + 0.72}]
    rect poly [expr {$ng0 - 0.075}] [expr {$s_cy + 0.61}] [expr {$ng1 + 0.165}] [expr {$s_cy + 0.94}]
    hbar metal1 [expr {$ng0 - 0.2}] [expr {$ng0 + 0.2}] [expr {$s_cy - 0.775}] 0.23
    pad_patch MND$cell bottom

    # g runs on metal4 over the switches, as far as it can be from the source stripes
    # and their metal2, because its coupling to s moves the stored current when t moves.
    bridge MND$cell
    bridge MPD$cell
    set nd $dev(MND$cell,cx)
    set pd $dev(MPD$cell,cx)
    foreach gx [list $nd $ns1 [stripe MPS$cell 1] $pd] {stack14 $gx $s_cy}
    set g_stack [expr {$x + 0.9}]
    hbar metal4 [expr {$g_stack - 0.3}] [expr {$pd + 0.3}] $s_cy 0.6
    set g_down [expr {$x + 1.2}]
    set g_tab [expr {$n_bar + 0.4}]
    rect metal1 [expr {$g_down - 0.16}] $n_bar [expr {$g_down + 0.16}] [expr {$g_tab + 0.16}]
    riser3 $g_down $g_tab $s_cy
    stack12 $g_down $g_tab

    # Phase lines: smp to MNS and MPD, smpn to MND and MPS
    set smp_y [expr {$s_cy + 1.4}]
    set smpn_y [expr {$s_cy + 2.1}]
    vbar metal1 $ng1 [expr {$s_cy + 0.66}] $smp_y 0.29
    via1 $ng1 $smp_y
    vbar metal1 $pd [gate_pad_y MPD$cell top] $smp_y 0.29
    via1 $pd $smp_y
    vbar metal1 $nd [expr {[gate_pad_y MND$cell top] - 0.115}] $smpn_y 0.29
    via1 $nd $smpn_y
    set ps_right [gate MPS$cell 1]
    hbar metal1 [expr {[gate MPS$cell 0] - 0.16}] [expr {$ps_right + 0.16}] [gate_pad_y MPS$cell top] 0.23
    vbar metal1 $ps_right [gate_pad_y MPS$cell top] $smpn_y 0.29
    via1 $ps_right $smpn_y
    set pin(smp,$cell) [expr {$x + 10.1}]
    set pin(smpn,$cell) [expr {$x + 10.9}]
    bus2 $ng1 $pin(smp,$cell) $smp_y
    bus2 $nd $pin(smpn,$cell) $smpn_y
    via2 $pin(smp,$cell) $smp_y
    via2 $pin(smpn,$cell) $smpn_y

    # s: the outer stripes of MNS and MPS
    set s_low [expr {$s_cy - 1.0}]
    set s_high [expr {$s_cy + 1.3}]
    set s_jump [expr {$ns0 - 0.3}]
    vbar metal1 $ns0 [expr {$s_cy - 0.4}] $s_high 0.23
    via1 $ns0 $s_high
    bus2 $s_jump $ns0 $s_high
    riser2 $s_jump $s_low $s_high
    vbar metal1 $ns2 $s_low [expr {$s_cy + 0.4}] 0.23
    via1 $ns2 $s_low
    foreach k {0 2} {
        vbar metal1 [stripe MPS$cell $k] $s_low [expr {$s_cy + 0.4}] 0.23
        via1 [stripe MPS$cell $k] $s_low
    }
    bus2 $s_jump [stripe MPS$cell 2] $s_low

    # g up to the top plate of the gate MIM
    vbar metal4 $g_stack [expr {$s_cy - 0.3}] [expr {$::cg_y + 1.5}] 0.6

    # COLUMN RISERS
    # Every net that leaves the cell drops on metal3 into the channel under the pfet row.
    set s_x [expr {$x + 5.7}]
    via2 $s_x $s_low
    foreach phase {smp smpn} {
        set jog $::track($::jog($phase,$cell))
        riser3 $pin($phase,$cell) $jog [set ${phase}_y]
        via2 $pin($phase,$cell) $jog
    }
    set pin(j,$cell) [expr {$x + 1.3}]
    riser3 $pin(j,$cell) $::j_jog($cell) $ntap_y
    stack12 $pin(j,$cell) $ntap_y
    if {$net(tg)} {
        riser3 $s_x $t_y $s_low
        via2 $s_x $t_y
        tg $cell $x $y
    } else {
        # A: s is LOOP_S, d is CASC_D, the M3 gate is CASC_G and t is IN.
        set d_x [expr {$x + 4.0}]
        bus2 [stripe M2$cell 0] $d_x $d_y
        set in_x [expr {$x + 7.6}]
        via2 $in_x $t_y
        via2 $d_x $d_y
        via2 $m3_gate $n_bar
        foreach {port rx top} [list LOOP_S $s_x $s_low CASC_D $d_x $d_y CASC_G $m3_gate $n_bar IN $in_x $t_y] {
            riser3 $rx $::track($port) $top
            via2 $rx $::track($port)
            set pin(left,$port) $rx
        }
    }
}

# Transmission gates of B and C: t to IN through MNI and MPI, t to the output through
# MNO and MPO, con and conn from the drivers on the two risers at the right edge.
proc tg {cell x y} {
    global dev pin
    set t_y [expr {$y + 0.8}]
    set p_bar [expr {$y - 0.32}]
    set t_n [expr {$y + 8.5}]

    # t
    via1 [stripe MPI$cell 0] $t_y
    via1 [stripe MPO$cell 0] $t_y
    set t_up [stripe MNI$cell 0]
    riser2 $t_up $t_y $t_n
    via1 $t_up $t_n
    via1 [stripe MNO$cell 0] $t_n
    bus2 $t_up [stripe MNO$cell 0] $t_n

    # IN
    set in_x [stripe MNI$cell 1]
    set in_n [expr {$y + 9.6}]
    via1 $in_x $in_n
    via2 $in_x $in_n
    set in_p [expr {$y + 1.6}]
    stack12 [stripe MPI$cell 1] $in_p
    riser3 $in_x $::track(IN) $in_n
    via2 $in_x $::track(IN)
    set pin(in,$cell) $in_x

    # Output
    set out_x [expr {$x + 21.4}]
    set out_n [expr {$y + 11.6}]
    set out_p [expr {$y + 2.4}]
    via1 [stripe MNO$cell 1] $out_n
    bus2 [stripe MNO$cell 1] $out_x $out_n
    via2 $out_x $out_n
    via1 [stripe MPO$cell 1] $out_p
    bus2 [stripe MPO$cell 1] $out_x $out_p
    via2 $out_x $out_p
    set out_net [expr {$cell eq "b" ? "NUM" : "DEN"}]
    riser3 $out_x $::track($out_net) $out_n
    via2 $out_x $::track($out_net)
    set pin(out,$cell) $out_x

    # con to MNI and MPO, conn to MNO and MPI
    set con_x [expr {$x + 22.6}]
    set conn_x [expr {$x + 23.4}]
    set pin(con,$cell) $con_x
    set pin(conn,$cell) $conn_x
    set mni_bar [expr {[gate_pad_y MNI$cell top] + 0.45}]
    set mno_bar [expr {[gate_pad_y MNO$cell top] + 0.45}]
    vbar metal1 $dev(MNI$cell,cx) [gate_pad_y MNI$cell top] $mni_bar 0.29
    vbar metal1 $dev(MNO$cell,cx) [gate_pad_y MNO$cell top] $mno_bar 0.29
    via1 $dev(MNI$cell,cx) $mni_bar
    bus2 $dev(MNI$cell,cx) $con_x $mni_bar
    via2 $con_x $mni_bar
    via1 $dev(MNO$cell,cx) $mno_bar
    bus2 $dev(MNO$cell,cx) $conn_x $mno_bar
    via2 $conn_x $mno_bar
    hbar metal1 [expr {$dev(MPO$cell,cx) - 0.2}] [expr {$con_x + 0.16}] $p_bar 0.23
    stack12 $con_x $p_bar
    set mpi_low [expr {$y - 1.0}]
    via1 $dev(MPI$cell,cx) $p_bar
    riser2 $dev(MPI$cell,cx) $mpi_low $p_bar
    bus2 $dev(MPI$cell,cx) $conn_x $mpi_low
    via2 $conn_x $mpi_low
    foreach phase {con conn} rx [list $con_x $conn_x] top [list $mni_bar $mno_bar] {
        set jog $::track($::jog($phase,$cell))
        riser3 $rx $jog $top
        via2 $rx $jog
    }
}

# GATE MIM ROW
set cg_size 20
foreach k {0 1 2 3 4} name {CGDL CGa CGb CGc CGDR} {
    place $name sky130_fd_pr__cap_mim_m3_1 [column_x $k] [expr {$cg_y + 10.2}] [list w $cg_size l $cg_size]
}

# Bottom plates (metal3) on VSS, joined across the gaps. Each dummy's top plate is
# tied to its own bottom plate strip.
foreach {left right} {CGDL CGa CGa CGb CGb CGc CGc CGDR} {
    hbar metal3 [expr {$dev($left,right) - 0.1}] [expr {$dev($right,left) + 0.1}] $dev($left,cy) 4.0
}
foreach name {CGDL CGDR} {
    hbar metal4 [expr {$dev($name,right) - 3.0}] [expr {$dev($name,right) - 0.3}] $dev($name,cy) 4.0
}

# DUMMY COLUMNS
# A storage transistor with every terminal on VSS, and the VSS and VDD risers of the core.
foreach k {0 4} side {L R} {
    set x [column_x $k]
    set name M1D$side
    set n_top [expr {$core_y + 19.3}]
    place_at $name sky130_fd_pr__nfet_01v8_lvt [expr {$x + 0.8}] [expr {$n_top - 3.0}] {w 6 l 4 nf 1 guard 0 botc 0}
    ptap [expr {$x + 0.4}] [expr {$x + 22.2}] [expr {$core_y + 6.8}]
    tie $name 0 [expr {$core_y + 6.8}]
    tie $name 1 [expr {$core_y + 6.8}]
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {$n_top - 0.3}] \
        [expr {[stripe $name 1] + 0.115}] [expr {[gate_pad_y $name top] + 0.115}]
    stack14 [expr {$x + 3.0}] [expr {$core_y + 6.8}]
    stack12 [expr {$x + 8.0}] [expr {$core_y + 6.8}]
    riser3 [expr {$x + 8.0}] [expr {$core_y + 6.8}] [expr {$cg_y + 0.1}]
    set vdd_drop [expr {$core_y + 22.0}]
    riser2 [expr {$x + 11.0}] $vdd_drop $island_vdd_y
    via2 [expr {$x + 11.0}] $vdd_drop
    riser3 [expr {$x + 11.0}] [expr {$core_y + 4.9}] $vdd_drop
    via3 [expr {$x + 11.0}] [expr {$core_y + 4.9}]
}
hbar metal2 [column_x 0] [expr {[column_x 4] + 12.0}] $island_vdd_y 0.4
hbar metal4 [column_x 0] [expr {[column_x 5]}] [expr {$core_y + 4.9}] 0.8
hbar metal4 [column_x 0] [expr {[column_x 5]}] [expr {$core_y + 6.8}] 0.8

# LOGIC
# One row of driver columns under the J row: nfets stand on the VSS tap with their tops
# aligned, pfets hang from the J row's VDD tap with their bottoms aligned, and the
# gates meet in the middle, where every net has a metal3 track. A column holds an nfet
# and a pfet on one gate net; each stripe is named by its net, and stripes on a rail
# run to their tap in metal1.
set logic_ptap 3.0
set logic_n_top 7.5
set logic_p_bottom 13.0
set logic_ntap 19.0
set ys_line 16.4
set riser_start 17.6

# Places one column at x and returns the next free x. Each device is {name kind w l s0 s1}.
proc lcol {x gate n p} {
    global dev
    set wide 0
    foreach device [list $n $p] {
        if {$device ne "" && [lindex $device 3] > 1} {set wide 1}
    }
    set cx [expr {$x + ($wide ? 1.8 : 1.0)}]
    foreach device [list $n $p] side {n p} {
        if {$device eq ""} {continue}
        lassign $device name kind w l s0 s1
        set size [expr {$l + 0.58 + ($side eq "p" ? 0.36 : 0)}]
        set options [expr {$side eq "n" ? "botc 0" : "topc 0"}]
        set cy [expr {$side eq "n" ? $::logic_n_top - $w / 2.0 : $::logic_p_bottom + $w / 2.0}]
        if {$l > 2} {set options "botc 0"}
        place_at $name sky130_fd_pr__$kind [expr {$cx - $size / 2.0}] $cy \
            [concat [list w $w l $l nf 1 guard 0] $options]
        set dev($name,s0) $s0
        set dev($name,s1) $s1
        foreach k {0 1} net [list $s0 $s1] {
            if {$net eq "VSS" && $side eq "n"} {tie $name $k $::logic_ptap}
            if {$net eq "VDD" && $side eq "p" && $l <= 2} {tie $name $k $::logic_ntap}
        }
    }
    if {$n ne "" && $p ne ""} {
        set n_pad [gate_pad_y [lindex $n 0] top]
        set p_pad [gate_pad_y [lindex $p 0] bottom]
        vbar metal1 $cx $n_pad $p_pad 0.29
    }
    return [expr {$cx + ($wide ? 1.8 : 1.0)}]
}

# Input of the column at cx on its net's track
proc lin {cx net} {
    global track
    set side [expr {$cx - ([info exists ::lwide($cx)] ? 0.6 : 0.75)}]
    set y $track($net)
    hbar metal1 $side $cx $y 0.26
    stack12 $side $y
    return $side
}

# Stripe k of a device onto its net's track
proc lout {name k {dy 0}} {
    global dev track
    set net $dev($name,s$k)
    set x [stripe $name $k]
    set y [expr {$dev($name,cy) + $dy}]
    via1 $x $y
    riser2 $x $y $track($net)
    via2 $x $track($net)
    return $x
}

# Stripes joined in metal1 at the device centre
proc ljoin {a ka b kb} {
    global dev
    hbar metal1 [stripe $a $ka] [stripe $b $kb] $dev($a,cy) 0.23
}

# A stripe carried up past the pfet row, where it becomes a metal3 riser
proc lrise {name k y} {
    global dev
    set x [stripe $name $k]
    via1 $x $dev($name,cy)
    riser2 $x $dev($name,cy) $::riser_start
    via2 $x $::riser_start
    riser3 $x $::riser_start $y
    return $x
}

proc inv {x name gate out n p {l 0.15}} {
    global lwide
    set cx [expr {$x + ($l > 1 ? 1.8 : 1.0)}]
    if {$l > 1} {set lwide($cx) 1}
    return [lcol $x $gate \
        [list MN$name nfet_01v8 $n $l VSS $out] \
        [list MP$name pfet_01v8 $p $l VDD $out]]
}

# An inverter output joined n to p on metal2, without a track
proc lpair {n p} {
    global dev
    set x [stripe $n 1]
    via1 $x $dev($n,cy)
    via1 $x $dev($p,cy)
    riser2 $x $dev($n,cy) $dev($p,cy)
    return $x
}

# A pin input: the gate of the column at cx on metal2 straight down to the bottom edge
proc lpin {cx} {
    set side [expr {$cx - 0.75}]
    set y $::track(pin)
    hbar metal1 $side $cx $y 0.26
    via1 $side $y
    vbar metal2 $side 0 [expr {$y + 0.16}] 0.32
    return $side
}

# A pfet-only column: the gate runs down from its contact to the tracks.
proc lgate_down {name} {
    global dev
    vbar metal1 $dev($name,cx) 8.1 [gate_pad_y $name bottom] 0.29
}

proc bus_track {net xs} {
    bus3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $::track($net)
}

set logic_tracks {8.4 9.1 9.8 10.5 11.2 11.9}
proc tracks {pairs} {
    foreach {net k} $pairs {set ::track($net) [lindex $::logic_tracks [expr {$k - 1}]]}
}
tracks {en_b 1 pin 6}

# DRIVERS OF A
proc logic_a {x} {
    global dev pin track
    tracks {sn_a 2 e1_a 3 e2_a 4 e3_a 5 smpn_a 2}
    set c1 [expr {$x + 1.0}]
    set x [inv $x ia0 SA sn_a 0.42 0.84]
    set c2 [expr {$x + 1.0}]
    set x [inv $x ia1 sn_a e1_a 0.42 0.84]
    set c3 [expr {$x + 1.8}]
    set x [inv $x ia2 e1_a e2_a 0.42 0.84 2]
    set c4 [expr {$x + 1.8}]
    set x [inv $x ia3 e2_a e3_a 0.42 0.84 2]
    set c5 [expr {$x + 1.0}]
    set x [lcol $x e1_a {MNnaaa nfet_01v8 1.68 0.15 smpn_a naa_x} {MPnaaa pfet_01v8 2.52 0.15 VDD smpn_a}]
    set c6 [expr {$x + 1.0}]
    set x [lcol $x e3_a {MNnaab nfet_01v8 1.68 0.15 naa_x naa_y} {MPnaab pfet_01v8 2.52 0.15 smpn_a VDD}]
    set c7 [expr {$x + 1.0}]
    set x [lcol $x en_b {MNnaac nfet_01v8 1.68 0.15 naa_y VSS} {MPnaac pfet_01v8 2.52 0.15 VDD smpn_a}]
    set c8 [expr {$x + 1.0}]
    set x [lcol $x smpn_a {MNia4 nfet_01v8 1.26 0.15 VSS smp_a} {MPia4 pfet_01v8 2.52 0.15 VDD smp_a}]

    set pin(SA) [lpin $c1]
    bus_track sn_a [list [lout MNia0 1] [lout MPia0 1] [lin $c2 sn_a]]
    bus_track e1_a [list [lout MNia1 1] [lout MPia1 1] [lin $c3 e1_a] [lin $c5 e1_a]]
    bus_track e2_a [list [lout MNia2 1] [lout MPia2 1] [lin $c4 e2_a]]
    bus_track e3_a [list [lout MNia3 1] [lout MPia3 1] [lin $c6 e3_a]]
    ljoin MNnaaa 1 MNnaab 0
    ljoin MNnaab 1 MNnaac 0
    ljoin MPnaaa 1 MPnaab 0
    bus_track smpn_a [list [lout MNnaaa 0] [lout MPnaab 0] [lout MPnaac 1] [lin $c8 smpn_a]]
    lappend ::en_b_x [lin $c7 en_b]
    set pin(smpn_logic,a) [lrise MPnaac 1 $track(jog2)]
    lpair MNia4 MPia4
    set pin(smp_logic,a) [lrise MPia4 1 $track(jog1)]
    return $x
}

# DRIVERS OF B
# y_b is pulled up by the MPdb1 source into CDb, which sits in the left dummy column.
proc logic_b {x} {
    global dev pin track
    tracks {sn_b 2 e1_b 3 e2_b 4 e3_b 5 y_b 3 x_b 4 smpn_b 5 smp_b 6 sd1_b 4 sd2_b 5 conn_b 4}
    set c1 [expr {$x + 1.0}]
    set x [inv $x ib0 SB sn_b 0.42 0.84]
    set c2 [expr {$x + 1.0}]
    set x [inv $x ib1 sn_b e1_b 0.42 0.84]
    set c3 [expr {$x + 1.8}]
    set x [inv $x ib2 e1_b e2_b 0.42 0.84 2]
    set c4 [expr {$x + 1.8}]
    set x [inv $x ib3 e2_b e3_b 0.42 0.84 2]
    set c5 [expr {$x + 1.0}]
    set x [lcol $x e3_b {MNdb0 nfet_01v8 0.42 0.15 VSS y_b} {MPdb0 pfet_01v8 0.84 0.15 ys_b y_b}]
    set c6 [expr {$x + 1.0}]
    set x [lcol $x e2_b {} {MPdb2 pfet_01v8 0.84 0.15 ys_b VSS}]
    set x [expr {$x + 0.6}]
    set x [lcol $x VBP {} {MPdb1 pfet_01v8 4 4 ys_b VDD}]
    set x [expr {$x + 0.6}]
    set c8 [expr {$x + 1.0}]
    set x [inv $x ib7 y_b x_b 0.42 0.84]
    set c9 [expr {$x + 1.0}]
    set x [inv $x ib8 x_b smpn_b 1.26 2.52]
    set c10 [expr {$x + 1.0}]
    set x [inv $x ib4 smpn_b smp_b 1.26 2.52]
    set c11 [expr {$x + 1.0}]
    set x [lcol $x smp_b {MNenb0 nfet_01v8 0.84 0.15 en_b enb_x} {MPenb0 pfet_01v8 0.84 0.15 VDD en_b}]
    set c12 [expr {$x + 1.0}]
    set x [lcol $x sn_b {MNenb1 nfet_01v8 0.84 0.15 enb_x VSS} {MPenb1 pfet_01v8 0.84 0.15 en_b VDD}]
    set c13 [expr {$x + 1.8}]
    set x [inv $x ib5 smp_b sd1_b 0.42 0.84 2]
    set c14 [expr {$x + 1.8}]
    set x [inv $x ib6 sd1_b sd2_b 0.42 0.84 2]
    set c15 [expr {$x + 1.0}]
    set x [lcol $x smp_b {MNncba nfet_01v8 0.42 0.15 VSS conn_b} {MPncba pfet_01v8 1.68 0.15 VDD ncb_x}]
    set c16 [expr {$x + 1.0}]
    set x [lcol $x sd2_b {MNncbb nfet_01v8 0.42 0.15 conn_b VSS} {MPncbb pfet_01v8 1.68 0.15 ncb_x conn_b}]
    set c17 [expr {$x + 1.0}]
    set x [inv $x ib9 conn_b con_b 0.42 0.84]

    set pin(SB) [lpin $c1]
    bus_track sn_b [list [lout MNib0 1] [lout MPib0 1] [lin $c2 sn_b] [lin $c12 sn_b]]
    bus_track e1_b [list [lout MNib1 1] [lout MPib1 1] [lin $c3 e1_b]]
    bus_track e2_b [list [lout MNib2 1] [lout MPib2 1] [lin $c4 e2_b] [lin $c6 e2_b]]
    lgate_down MPdb2
    bus_track e3_b [list [lout MNib3 1] [lout MPib3 1] [lin $c5 e3_b]]

    # y_b also rises to CDb in the dummy column; ys_b runs over the pfets.
    set y_side [lin $c8 y_b]
    bus_track y_b [list [lout MNdb0 1] [lout MPdb0 1 -0.26] $y_side]
    riser2 $y_side $track(y_b) $::riser_start
    via2 $y_side $::riser_start
    riser3 $y_side $::riser_start $track(jog3)
    set pin(y_logic) $y_side
    set ys [list [stripe MPdb0 0] [stripe MPdb2 0] [stripe MPdb1 0]]
    via1 [stripe MPdb0 0] [expr {$dev(MPdb0,cy) + 0.26}]
    riser2 [stripe MPdb0 0] [expr {$dev(MPdb0,cy) + 0.26}] $::ys_line
    via1 [stripe MPdb2 0] [expr {$dev(MPdb2,cy) + 0.26}]
    riser2 [stripe MPdb2 0] [expr {$dev(MPdb2,cy) + 0.26}] $::ys_line
    via1 [stripe MPdb1 0] $::ys_line
    bus2 [lindex $ys 0] [lindex $ys 2] $::ys_line
    set vss_x [stripe MPdb2 1]
    via1 $vss_x [expr {$dev(MPdb2,cy) - 0.26}]
    riser2 $vss_x $::logic_ptap [expr {$dev(MPdb2,cy) - 0.26}]
    via1 $vss_x $::logic_ptap
    set vdd_x [stripe MPdb1 1]
    via1 $vdd_x $dev(MPdb1,cy)
    riser2 $vdd_x $dev(MPdb1,cy) $::logic_ntap
    via1 $vdd_x $::logic_ntap
    set pin(VBP_logic) $dev(MPdb1,cx)
    stack12 $pin(VBP_logic) [gate_pad_y MPdb1 top]

    bus_track x_b [list [lout MNib7 1] [lout MPib7 1] [lin $c9 x_b]]
    bus_track smpn_b [list [lout MNib8 1] [lout MPib8 1] [lin $c10 smpn_b]]
    set pin(smpn_logic,b) [lrise MPib8 1 $track(jog2)]
    bus_track smp_b [list [lout MNib4 1] [lout MPib4 1] [lin $c11 smp_b] [lin $c13 smp_b] [lin $c15 smp_b]]
    set pin(smp_logic,b) [lrise MPib4 1 $track(jog1)]
    ljoin MNenb0 1 MNenb1 0
    ljoin MPenb0 1 MPenb1 0
    lappend ::en_b_x [lout MNenb0 0] [lout MPenb1 0]
    bus_track sd1_b [list [lout MNib5 1] [lout MPib5 1] [lin $c14 sd1_b]]
    bus_track sd2_b [list [lout MNib6 1] [lout MPib6 1] [lin $c16 sd2_b]]
    ljoin MNncba 1 MNncbb 0
    ljoin MPncba 1 MPncbb 0
    bus_track conn_b [list [lout MNncba 1] [lout MPncbb 1] [lin $c17 conn_b]]
    set pin(conn_logic,b) [lrise MPncbb 1 $track(jog2)]
    lpair MNib9 MPib9
    set pin(con_logic,b) [lrise MPib9 1 $track(jog1)]
    return $x
}

# DRIVERS OF C
proc logic_c {x} {
    global dev pin track
    tracks {sn_c 2 e1_c 3 e2_c 4 e3_c 5 smpn_c 2 smp_c 6 sd1_c 3 sd2_c 4 conn_c 5}
    set c1 [expr {$x + 1.0}]
    set x [inv $x ic0 SC sn_c 0.42 0.84]
    set c2 [expr {$x + 1.0}]
    set x [inv $x ic1 sn_c e1_c 0.42 0.84]
    set c3 [expr {$x + 1.8}]
    set x [inv $x ic2 e1_c e2_c 0.42 0.84 2]
    set c4 [expr {$x + 1.8}]
    set x [inv $x ic3 e2_c e3_c 0.42 0.84 2]
    set c5 [expr {$x + 1.0}]
    set x [lcol $x e1_c {MNnaca nfet_01v8 1.68 0.15 smpn_c nac_x} {MPnaca pfet_01v8 2.52 0.15 VDD smpn_c}]
    set c6 [expr {$x + 1.0}]
    set x [lcol $x e3_c {MNnacb nfet_01v8 1.68 0.15 nac_x nac_y} {MPnacb pfet_01v8 2.52 0.15 smpn_c VDD}]
    set c7 [expr {$x + 1.0}]
    set x [lcol $x en_b {MNnacc nfet_01v8 1.68 0.15 nac_y VSS} {MPnacc pfet_01v8 2.52 0.15 VDD smpn_c}]
    set c8 [expr {$x + 1.0}]
    set x [lcol $x smpn_c {MNic4 nfet_01v8 1.26 0.15 VSS smp_c} {MPic4 pfet_01v8 2.52 0.15 VDD smp_c}]
    set c9 [expr {$x + 1.8}]
    set x [inv $x ic5 smp_c sd1_c 0.42 0.84 2]
    set c10 [expr {$x + 1.8}]
    set x [inv $x ic6 sd1_c sd2_c 0.42 0.84 2]
    set c11 [expr {$x + 1.0}]
    set x [lcol $x smp_c {MNncca nfet_01v8 0.42 0.15 VSS conn_c} {MPncca pfet_01v8 1.68 0.15 VDD ncc_x}]
    set c12 [expr {$x + 1.0}]
    set x [lcol $x sd2_c {MNnccb nfet_01v8 0.42 0.15 conn_c VSS} {MPnccb pfet_01v8 1.68 0.15 ncc_x conn_c}]
    set c13 [expr {$x + 1.0}]
    set x [inv $x ic7 conn_c con_c 0.42 0.84]

    set pin(SC) [lpin $c1]
    bus_track sn_c [list [lout MNic0 1] [lout MPic0 1] [lin $c2 sn_c]]
    bus_track e1_c [list [lout MNic1 1] [lout MPic1 1] [lin $c3 e1_c] [lin $c5 e1_c]]
    bus_track e2_c [list [lout MNic2 1] [lout MPic2 1] [lin $c4 e2_c]]
    bus_track e3_c [list [lout MNic3 1] [lout MPic3 1] [lin $c6 e3_c]]
    ljoin MNnaca 1 MNnacb 0
    ljoin MNnacb 1 MNnacc 0
    ljoin MPnaca 1 MPnacb 0
    bus_track smpn_c [list [lout MNnaca 0] [lout MPnacb 0] [lout MPnacc 1] [lin $c8 smpn_c]]
    lappend ::en_b_x [lin $c7 en_b]
    set pin(smpn_logic,c) [lrise MPnacc 1 $track(jog2)]
    bus_track smp_c [list [lout MNic4 1] [lout MPic4 1] [lin $c9 smp_c] [lin $c11 smp_c]]
    set pin(smp_logic,c) [lrise MPic4 1 $track(jog1)]
    bus_track sd1_c [list [lout MNic5 1] [lout MPic5 1] [lin $c10 sd1_c]]
    bus_track sd2_c [list [lout MNic6 1] [lout MPic6 1] [lin $c12 sd2_c]]
    ljoin MNncca 1 MNnccb 0
    ljoin MPncca 1 MPnccb 0
    bus_track conn_c [list [lout MNncca 1] [lout MPnccb 1] [lin $c13 conn_c]]
    set pin(conn_logic,c) [lrise MPnccb 1 $track(jog3)]
    lpair MNic7 MPic7
    set pin(con_logic,c) [lrise MPic7 1 $track(jog4)]
    return $x
}

# A opens onto IN while the next cell settles there, so its p dummy differs from B's and C's.
memory a [column_x 1] $core_y {tg 0 d port mnd 1 mpd 1.3}
memory b [column_x 2] $core_y {tg 1 d own mnd 1 mpd 0.8}
memory c [column_x 3] $core_y {tg 1 d own mnd 1 mpd 0.8}

set en_b_x {}
set logic_left 12.0
set x [logic_a $logic_left]
set x [logic_b [expr {$x + 1.0}]]
set x [logic_c [expr {$x + 1.0}]]
set logic_right [expr {$x + 0.5}]
bus_track en_b $en_b_x

ptap $logic_left $logic_right $logic_ptap
rect nwell [expr {$logic_left - 0.3}] [expr {$logic_p_bottom - 0.7}] [expr {$logic_right + 0.3}] [expr {$logic_ntap + 0.8}]
ntap $logic_left $logic_right $logic_ntap

# J ROW
# The three J sources in one row under the channel, with a two-finger dummy at each
# end. Sources drop to the VDD tap that the row shares with the driver pfets.
set x 10.0
foreach name {MPJDL MPJa MPJb MPJc MPJDR} {
    set nf [expr {[string match MPJD* $name] ? 2 : 13}]
    set x [expr {[place_at $name sky130_fd_pr__pfet_01v8 $x [expr {$jy + 2.0}] [list w 4 l 4 nf $nf guard 0 botc 0]] + 0.3}]
    for {set k 0} {$k <= $nf} {incr k 2} {tie $name $k $logic_ntap}
}
set j_right [expr {$x - 0.3}]
foreach name {MPJDL MPJDR} {
    tie $name 1 $logic_ntap
    rect metal1 [expr {[stripe $name 0] - 0.115}] [expr {$jy + 3.7}] [expr {[stripe $name 2] + 0.115}] [expr {[gate_pad_y $name top] + 0.115}]
}
# A's J is held off, its gates on its first source stripe; B and C share VBJ.
set vbj_y [gate_pad_y MPJa top]
hbar metal1 [expr {[stripe MPJa 0] - 0.115}] [expr {[gate MPJa 12] + 0.2}] $vbj_y 0.23
rect metal1 [expr {[stripe MPJa 0] - 0.115}] [expr {$jy + 3.7}] [expr {[stripe MPJa 0] + 0.115}] [expr {$vbj_y + 0.115}]
hbar metal1 [expr {[gate MPJb 0] - 0.2}] [expr {[gate MPJc 12] + 0.2}] $vbj_y 0.23
foreach cell {a b c} {
    for {set k 1} {$k <= 13} {incr k 2} {via1 [stripe MPJ$cell $k] [expr {$jy + 2.0}]}
    bus2 [stripe MPJ$cell 1] [stripe MPJ$cell 13] [expr {$jy + 2.0}]
}
rect nwell 9.6 [expr {$logic_ntap - 0.8}] [expr {$j_right + 0.4}] [expr {$jy + 5.0}]
ntap 10.0 $j_right $logic_ntap

# j of each cell: A straight up, B and C over a jog in the channel
via2 $pin(j,a) [expr {$jy + 2.0}]
foreach cell {b c} rx {85.0 141.0} {
    via2 $rx [expr {$jy + 2.0}]
    riser3 $rx [expr {$jy + 2.0}] $track(j_$cell)
    via2 $rx $track(j_$cell)
    bus2 $rx $pin(j,$cell) $track(j_$cell)
    via2 $pin(j,$cell) $track(j_$cell)
}

# CHANNEL
# Bias lines to every cell, the cells' nets to the pins, and the jogs from the drivers.
foreach cell {a b c} {
    riser2 $pin(VCP,$cell) $track(VCP) [expr {$core_y - 0.32}]
    stack12 $pin(VBP,$cell) [expr {$core_y - 0.32}]
    riser3 $pin(VBP,$cell) $track(VBP) [expr {$core_y - 0.32}]
    via2 $pin(VBP,$cell) $track(VBP)
    foreach phase {smp smpn} {
        bus2 $pin(${phase}_logic,$cell) $pin($phase,$cell) $track($jog($phase,$cell))
        via2 $pin(${phase}_logic,$cell) $track($jog($phase,$cell))
    }
}
foreach cell {b c} {
    foreach phase {con conn} {
        bus2 $pin(${phase}_logic,$cell) $pin($phase,$cell) $track($jog($phase,$cell))
        via2 $pin(${phase}_logic,$cell) $track($jog($phase,$cell))
    }
}
riser3 $pin(VBP_logic) [gate_pad_y MPdb1 top] $track(VBP)
via2 $pin(VBP_logic) $track(VBP)

# Left pins: IN, LOOP_S, CASC_D and CASC_G
array set pin_x {IN 0.2 LOOP_S 1.4 CASC_D 2.6 CASC_G 3.8}
foreach net {IN LOOP_S CASC_D CASC_G} {
    set px $pin_x($net)
    bus2 $px $pin(left,$net) $track($net)
    via2 $px $track($net)
    pin3 $px $track($net)
}
bus2 $pin_x(IN) $pin(in,c) $track(IN)

# BIAS
# The mirrors stand right of the drivers under the J row's VDD tap: pfet diodes above,
# their nfet sinks below on the IBM gate line. RVBJ is one straight bar under the
# channel, CVBJ fills the corner over the park row, and the park sources with their
# switches to NUM and DEN sit in a row of their own over the channel.
array set size {
    MBN0 {w 8 l 4} MBN1 {w 8 l 4} MBN2 {w 0.8 l 2} MBN3 {w 1.6 l 4}
    MBP0 {w 4 l 4 nf 5} MBP1 {w 4 l 2 nf 1} MBPC {w 2 l 8 nf 1}
    MPK {w 4 l 2 nf 12} MSK {w 4 l 0.5 nf 1}
}
set bias_n_top 10.5
set bias_ptap 1.2
set pin_x(NUM) 126.0
set pin_x(DEN) 128.0
set pin_x(IBM) 130.0
set pin_x(VSS) 110.0
set pin_x(VDD) 112.0
set pin_x(OUT_EN) 108.0

set x 132.0
foreach {p n} {MBP0 MBN1 MBP1 MBN3 MBPC MBN2 {} MBN0} {
    set right $x
    if {$p ne ""} {
        set right [place_at $p sky130_fd_pr__pfet_01v8 $x [expr {$logic_p_bottom + [dict get $size($p) w] / 2.0}] \
            [concat $size($p) {guard 0 topc 0}]]
        set dev($p,nf) [dict get $size($p) nf]
    }
    set w [dict get $size($n) w]
    set right [expr {max($right, [place_at $n sky130_fd_pr__nfet_01v8 $x [expr {$bias_n_top - $w / 2.0}] \
        [concat $size($n) {nf 1 guard 0 botc 0}]])}]
    set x [expr {$right + 1.0}]
}
set bias_right $x
ptap [expr {$pin_x(IBM) + 1.0}] $bias_right $bias_ptap
rect nwell [expr {$dev(MBP0,left) - 0.4}] [expr {$logic_p_bottom - 0.7}] [expr {$dev(MBPC,right) + 0.4}] [expr {$logic_ntap + 0.8}]

# Sources to the taps
foreach n {MBN0 MBN1 MBN2 MBN3} {tie $n 0 $bias_ptap}
for {set k 0} {$k <= 5} {incr k 2} {tie MBP0 $k $logic_ntap}
foreach p {MBP1 MBPC} {tie $p 0 $logic_ntap}

# IBM: the gate line of the sinks, the MBN0 diode and the pin
set ibm_y [gate_pad_y MBN0 top]
set ibm_d [stripe MBN0 1]
hbar metal1 [expr {$pin_x(IBM) - 0.2}] [expr {$ibm_d + 0.115}] $ibm_y 0.23
vbar metal1 $ibm_d [expr {$bias_n_top - 0.2}] $ibm_y 0.23
stack12 $pin_x(IBM) $ibm_y

# Diodes: each pfet drain and gate with the drain of the sink below it
set mid_y 11.8
foreach {p n net} {MBP0 MBN1 VBP MBP1 MBN3 VBK MBPC MBN2 VCP} {
    set p_bar [gate_pad_y $p bottom]
    hbar metal1 [expr {[gate $p 0] - 0.2}] [expr {[gate $p [expr {$dev($p,nf) - 1}]] + 0.2}] $p_bar 0.23
    set px [stripe $p 1]
    set nx [stripe $n 1]
    via1 $px $dev($p,cy)
    via1 $nx [expr {$bias_n_top - 0.5}]
    riser2 $px $mid_y $dev($p,cy)
    riser2 $nx [expr {$bias_n_top - 0.5}] $mid_y
    bus2 $nx $px $mid_y
    set gx [gate $p 0]
    via1 $gx $p_bar
    riser2 $gx $mid_y $p_bar
    bus2 $gx $px $mid_y
    set bias_pin($net) $gx
}
for {set k 1} {$k <= 5} {incr k 2} {via1 [stripe MBP0 $k] $dev(MBP0,cy)}
bus2 [stripe MBP0 1] [stripe MBP0 5] $dev(MBP0,cy)

# PARK ROW
set park_bottom 35.5
set park_tap 40.4
set x 127.0
set msk_cy [expr {$park_bottom + [dict get $size(MSK) w] / 2.0}]
set x [expr {[place_at MSKnum sky130_fd_pr__pfet_01v8 $x $msk_cy [concat $size(MSK) {guard 0 topc 0}]] + 0.4}]
set x [expr {[place_at MPKnum sky130_fd_pr__pfet_01v8 $x [expr {$park_bottom + 2.0}] [concat $size(MPK) {guard 0 topc 0}]] + 0.4}]
set x [expr {[place_at MPKden sky130_fd_pr__pfet_01v8 $x [expr {$park_bottom + 2.0}] [concat $size(MPK) {guard 0 topc 0}]] + 0.4}]
set x [place_at MSKden sky130_fd_pr__pfet_01v8 $x $msk_cy [concat $size(MSK) {guard 0 topc 0}]]
set park_right [expr {$x + 0.4}]
foreach name {MSKnum MPKnum MPKden MSKden} {set dev($name,nf) [dict get $size([string range $name 0 2]) nf]}
set park_well_right 201.0
rect nwell [expr {$dev(MSKnum,left) - 0.4}] [expr {$park_bottom - 0.7}] $park_well_right [expr {$park_tap + 0.7}]
ntap [expr {$dev(MSKnum,left) - 0.15}] [expr {$park_well_right - 0.4}] $park_tap
set nf $dev(MPKnum,nf)
set k_y [expr {$park_bottom + 2.0}]
foreach name {MPKnum MPKden} {
    for {set k 0} {$k <= $nf} {incr k 2} {tie $name $k $park_tap}
    for {set k 1} {$k <= $nf} {incr k 2} {via1 [stripe $name $k] $k_y}
}
set park_bar [gate_pad_y MPKnum bottom]
hbar metal1 [expr {[gate MPKnum 0] - 0.2}] [expr {[gate MPKden [expr {$nf - 1}]] + 0.2}] $park_bar 0.23
via1 [stripe MSKnum 1] $k_y
bus2 [stripe MSKnum 1] [stripe MPKnum [expr {$nf - 1}]] $k_y
via1 [stripe MSKden 0] $k_y
bus2 [stripe MPKden 1] [stripe MSKden 0] $k_y

# Park switches: NUM and DEN up from their tracks, gates on conn_b and conn_c
foreach {name out_k gate_net out_net} {MSKnum 0 conn_b NUM MSKden 1 conn_c DEN} {
    set ox [stripe $name $out_k]
    set oy [expr {$park_bottom + 0.35}]
    via1 $ox $oy
    via2 $ox $oy
    riser3 $ox $track($out_net) $oy
    via2 $ox $track($out_net)
    set gy [gate_pad_y $name bottom]
    set gx [expr {$dev($name,cx) - 1.2}]
    hbar metal1 $dev($name,cx) $gx $gy 0.23
    stack12 $gx $gy
}
set track(conn_b) $track(LOOP_S)
set track(conn_c) $track(CASC_D)
foreach cell {b c} {
    set gx [expr {$cell eq "b" ? $dev(MSKnum,cx) - 1.2 : $dev(MSKden,cx) - 1.2}]
    riser3 $gx $track(conn_$cell) [gate_pad_y MSKnum bottom]
    via2 $gx $track(conn_$cell)
    via2 $pin(conn,$cell) $track(conn_$cell)
    bus2 $pin(conn,$cell) $gx $track(conn_$cell)
}

# RVBJ along the channel; its VBP end on the VBP line, its VBJ end on the J gates
set r_y 26.0
place RVBJ sky130_fd_pr__res_high_po_0p35 114.84 $r_y {w 0.35 l 70 guard 0} 1
set r_left [expr {$dev(RVBJ,left) + 1.0}]
set r_right [expr {$dev(RVBJ,right) - 1.0}]
stack12 $r_left $r_y
riser3 $r_left $r_y $track(VBP)
via2 $r_left $track(VBP)
via1 $r_right $r_y
riser2 $r_right $vbj_y $r_y
via1 $r_right $vbj_y

# Bias lines: VBP and VCP down from the channel, VBK up to the park gates
bus2 $pin(VCP,a) $bias_pin(VCP) $track(VCP)
bus2 $pin(VBP,a) $bias_pin(VBP) $track(VBP)
foreach net {VBP VCP} {
    set gx $bias_pin($net)
    via2 $gx $mid_y
    riser3 $gx $mid_y $track($net)
    via2 $gx $track($net)
}
set gx $bias_pin(VBK)
via2 $gx $mid_y
riser3 $gx $mid_y $park_bar
stack12 $gx $park_bar

# CVBJ: top plate on VBJ from the resistor end, bottom plate on the park row's VDD tap
place CVBJ sky130_fd_pr__cap_mim_m3_1 159.5 [expr {$park_tap + 1.3 + 20.2}] {w 40 l 40 wmax 40 lmax 40}
set cap_feed 40.0
via2 $r_right $r_y
riser3 $r_right $r_y $cap_feed
via3 $r_right $cap_feed
vbar metal4 $r_right $cap_feed [expr {$dev(CVBJ,bottom) + 2.0}] 0.6
set cap_vdd [expr {$dev(CVBJ,right) - 3.0}]
stack12 $cap_vdd $park_tap
riser3 $cap_vdd $park_tap [expr {$dev(CVBJ,bottom) + 0.1}]


# CDb in the left dummy column, y_b over jog3
set x [column_x 0]
place CDb sky130_fd_pr__cap_mim_m3_1 [expr {$x + 14.5}] [expr {$core_y + 11.0}] {w 3 l 3}
set y_x [expr {$x + 12.7}]
bus2 $pin(y_logic) $y_x $track(jog3)
via2 $pin(y_logic) $track(jog3)
via2 $y_x $track(jog3)
riser3 $y_x $track(jog3) $dev(CDb,cy)
via3 $y_x $dev(CDb,cy)
hbar metal4 $y_x [expr {$dev(CDb,left) + 2.0}] $dev(CDb,cy) 0.6
stack12 [expr {$dev(CDb,left) + 3.0}] [expr {$core_y + 6.8}]
riser3 [expr {$dev(CDb,left) + 3.0}] [expr {$core_y + 6.8}] [expr {$dev(CDb,bottom) + 0.1}]



# PINS
# Every port drops on metal3 (SA, SB and SC on metal2) to the bottom edge.
set pin_x(SA) $pin(SA)
set pin_x(SB) $pin(SB)
set pin_x(SC) $pin(SC)
bus2 $pin(out,b) [stripe MSKnum 0] $track(NUM)
bus2 $pin(out,c) [stripe MSKden 1] $track(DEN)
foreach net {NUM DEN} {
    pin3 $pin_x($net) $track($net)
    via2 $pin_x($net) $track($net)
}
pin3 $pin_x(IBM) $ibm_y
vbar metal3 $pin_x(OUT_EN) 0 1.2 0.4

ptap $logic_right [expr {$pin_x(VSS) + 0.6}] $logic_ptap
stack12 $pin_x(VSS) $logic_ptap
pin3 $pin_x(VSS) [expr {$core_y + 6.8}]
via3 $pin_x(VSS) [expr {$core_y + 6.8}]
via2 $pin_x(VSS) $bias_ptap
bus2 $pin_x(VSS) [expr {$pin_x(IBM) + 1.6}] $bias_ptap
via1 [expr {$pin_x(IBM) + 1.6}] $bias_ptap
stack12 $pin_x(VDD) $logic_ntap
pin3 $pin_x(VDD) [expr {$core_y + 4.9}]
via3 $pin_x(VDD) [expr {$core_y + 4.9}]
hbar metal4 [column_x 5] [expr {$dev(CVBJ,left) - 1.6}] [expr {$core_y + 4.9}] 0.8
stack14 [expr {$dev(CVBJ,left) - 2.0}] $park_tap

foreach {net layer index} {
    VDD metal3 1 VSS metal3 2 IN metal3 3 NUM metal3 4 DEN metal3 5 SA metal2 6 SB metal2 7
    SC metal2 8 OUT_EN metal3 9 IBM metal3 10 LOOP_S metal3 11 CASC_D metal3 12 CASC_G metal3 13
} {
    port_label $net $layer $pin_x($net) 0.3 $index
}

report_drc
select top cell
gds write karis_memories.gds
quit -noprompt
