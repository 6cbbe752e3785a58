source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/mirror_bank.sp
set mirror_bank {
    xm0 {w 20 l 1 ng 4}
    xm1 {w 100 l 1 ng 20}
    xm2 {w 200 l 1 ng 40}
    xm0c {w 4 l 0.45 ng 2}
    xm1c {w 20 l 0.45 ng 10}
    xm2c {w 40 l 0.45 ng 20}
    xp0 {w 400 l 1 ng 40}
    xp1 {w 400 l 1 ng 40}
    xp3 {w 200 l 1 ng 20}
    xp4 {w 160 l 1 ng 16}
    xpp {w 40 l 1 ng 4}
    xpq {w 400 l 1 ng 40}
    xp2 {w 120 l 1 ng 12}
    xp2b {w 120 l 1 ng 12}
    xqr 1
    xqp 1
    xqwa 1
    xqwb 8
    xqwc 1
    xrr {w 2 l 7.2}
    xrp {w 2 l 7.2}
    xrw {w 1 l 6.9}
    xrg {w 1 l 4}
    xcr 10
    xcp 10
    xcg 20
}

kit_npn mirror_bank [list [dict get $mirror_bank xqr] [dict get $mirror_bank xqwb]]

# drain columns of one mirror row from left to right, mirror symmetric about the centre
# every drain column serves the two fingers beside it, and a device named as centre takes
# the two middle columns
proc interleave {columns {centre ""}} {
    set slots 0
    set names {}
    foreach {name count} $columns {
        if {$count % 2} { error "$name has an odd number of drain columns" }
        if {$name ne $centre} {
            dict set half $name [expr {$count / 2}]
            dict set placed $name 0
            lappend names $name
            incr slots [expr {$count / 2}]
        }
    }
    set order {}
    if {$centre ne ""} {
        if {[dict get $columns $centre] != 2} { error "$centre must have two drain columns" }
        lappend order $centre
    }
    for {set slot 0} {$slot < $slots} {incr slot} {
        set best ""
        foreach name $names {
            set lag [expr {[dict get $half $name] * ($slot + 1.0) / $slots - [dict get $placed $name]}]
            if {$best eq "" || $lag > $most + 1e-9} {
                set best $name
                set most $lag
            }
        }
        dict incr placed $best
        lappend order $best
    }
    concat [lreverse $order] $order
}

# one generated device holds a whole mirror row, with a dummy finger at each end, the rail
# on every other column and the drain columns in the order given
# the guard ring is set 0.25 um further out than the generator's default, which leaves
# the far end of the gates short of the pSD enclosure and spacing rules
proc mirror_row {inst type finger l owners x0 yc flip} {
    set nf [expr {2 * [llength $owners] + 2}]
    set turn [expr {$flip ? "upsidedown" : ""}]
    place $inst sg13g2::$type D0 $x0 $yc [list $turn [list w $finger l $l nf $nf \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 guard 1 set_y_to_guard 0.47]]
    set pitch [expr {[lindex [pin $inst S1] 0] - $x0}]
    set gate_y [lindex [pin $inst G0] 1]
    dict create nf $nf pitch $pitch gate_y $gate_y s [expr {$flip ? -1 : 1}] \
        edge [expr {$yc + ($flip ? -1 : 1) * $finger / 2.0}] \
        ring [expr {$yc - ($flip ? -1 : 1) * ($finger / 2.0 + 0.65)}] \
        far [expr {$yc - ($flip ? -1 : 1) * ($finger / 2.0 - 0.07)}] \
        x0 $x0 owners $owners
}

proc column_x {row k} { expr {[dict get $row x0] + $k * [dict get $row pitch]} }
proc pad_x {row f} { expr {[dict get $row x0] + ($f + 0.5) * [dict get $row pitch]} }

# strap k of a row, counted from its gate side: y range of its Metal2
proc strap_y {row k} {
    set edge [dict get $row edge]
    set s [dict get $row s]
    set centre [expr {$edge - $s * (0.6 + 1.4 * $k)}]
    list [expr {$centre - 0.3}] [expr {$centre + 0.3}]
}

# rail columns onto the ring, dummy gates onto their outer column
proc rail_columns {row} {
    dict with row {}
    for {set k 1} {$k < $nf} {incr k 2} {
        set x [column_x $row $k]
        rect metal1 [expr {$x - 0.13}] [expr {$ring - 0.08 * $s}] [expr {$x + 0.13}] $far
    }
    foreach k [list 0 $nf] f [list 0 [expr {$nf - 1}]] {
        set x [column_x $row $k]
        set px [pad_x $row $f]
        rect metal1 [expr {$x - 0.13}] [expr {$ring - 0.08 * $s}] [expr {$x + 0.13}] [expr {$gate_y + 0.105 * $s}]
        rect metal1 [min $x $px] [expr {$gate_y - 0.105}] [max $x $px] [expr {$gate_y + 0.105}]
    }
}

# every drain net but the first on its own Metal2 strap across the row
proc drain_straps {row nets} {
    dict with row {}
    set left [column_x $row 1]
    set right [column_x $row [expr {$nf - 1}]]
    for {set k 1} {$k < [llength $nets]} {incr k} {
        set net [lindex $nets $k]
        lassign [strap_y $row $k] y1 y2
        rect metal2 $left $y1 $right $y2
        for {set j 0} {$j < [llength $owners]} {incr j} {
            if {[lindex $owners $j] eq $net} {
                column_via via1 metal1 metal2 [column_x $row [expr {2 * $j + 2}]] $y1 $y2
            }
        }
    }
}

# diode drain columns and every live gate on one Metal2 strap along the gate side
proc diode_strap {row net} {
    dict with row {}
    set y1 [expr {$edge - $s * 1.0}]
    set y2 [expr {$gate_y + $s * 0.145}]
    rect metal2 [expr {[pad_x $row 1] - 0.39}] $y1 [expr {[pad_x $row [expr {$nf - 2}]] + 0.39}] $y2
    for {set j 0} {$j < [llength $owners]} {incr j} {
        if {[lindex $owners $j] eq $net} {
            column_via via1 metal1 metal2 [column_x $row [expr {2 * $j + 2}]] \
                [min $y1 [expr {$edge - $s * 0.2}]] [max $y1 [expr {$edge - $s * 0.2}]]
        }
    }
}

# a Metal3 trunk landing on a Metal2 strap, 0.8 um wide for two cuts
proc land {x y {half 0.4}} {
    via2 [expr {$x - $half}] [expr {$y - 0.3}] [expr {$x + $half}] [expr {$y + 0.3}]
}

proc trunk {x y1 y2 {half 0.4}} {
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc middle {range} { expr {([lindex $range 0] + [lindex $range 1]) / 2.0} }

# metal2 over the whole emitter bar, which Magic leaves open under a partial overlap
proc emitter_strip {x y nx {half 0}} {
    global npn_emitter
    set span [max [npn_span $nx] $half]
    rect metal2 [expr {$x - $span}] [expr {$y + [lindex $npn_emitter 0]}] \
        [expr {$x + $span}] [expr {$y + [lindex $npn_emitter 1]}]
}

# a drain strap of a row down a Metal3 trunk from foot, onto the npn line at y towards a device at
# target
proc npn_feed {row k x foot y target} {
    set top [middle [strap_y $row $k]]
    land $x $top
    trunk $x $foot $top
    tower $x $y 0.45 1 3
    rect metal1 $x [expr {$y - 0.2}] [expr {$target - 0.6}] [expr {$y + 0.2}]
}

# base and collector of a one-emitter device joined down its left side
proc diode_npn {x y} {
    global npn_base
    base_strip $x $y 1 0.05
    collector_strip $x $y 1
    lassign [npn_collector 1] c1 c2
    rect metal1 [expr {$x - 0.975}] [expr {$y + [lindex $npn_base 0]}] [expr {$x - 0.6}] [expr {$y + $c2}]
}

# rows from the top are the p-type turn-around (xp0), vcc, the ptat turn-around (xpp), the
# hv cascodes, the lv iref mirror and gnd, with the npn references right of the lv rows
proc draw_mirror_bank {sizes} {
    global npn_emitter npn_base
    dict with sizes {}
    load mirror_bank -silent
    lassign $npn_emitter e1 e2
    set x0 0.51
    set lv_y 3.15
    set cascode_y 11.15
    set ptat_y 21.64
    set turn_y 36.94
    set vgn_line {6.8 7.2}
    set npn_y 12.5
    set bottom -3.0

    # rows
    set finger [expr {double([dict get $xp0 w]) / [dict get $xp0 ng]}]
    foreach device {xp1 xp3 xp4 xp2 xpp xpq xp2b} {
        if {double([dict get [set $device] w]) / [dict get [set $device] ng] != $finger} {
            error "$device differs in finger width"
        }
    }
    set lv_finger [expr {double([dict get $xm0 w]) / [dict get $xm0 ng]}]
    set turn_owners [interleave [list pd0 [expr {[dict get $xp0 ng] / 2}] vbn [expr {[dict get $xp1 ng] / 2}] \
        igt [expr {[dict get $xp3 ng] / 2}] wa [expr {[dict get $xp4 ng] / 2}] igd [expr {[dict get $xp2 ng] / 2}]]]
    set ptat_owners [interleave [list pdp [expr {[dict get $xpp ng] / 2}] vbp [expr {[dict get $xpq ng] / 2}] \
        igd [expr {[dict get $xp2b ng] / 2}]] pdp]
    set lv_owners [interleave [list m0d [expr {[dict get $xm0 ng] / 2}] m1d [expr {[dict get $xm1 ng] / 2}] \
        m2d [expr {[dict get $xm2 ng] / 2}]] m0d]
    puts "xp0 row: $turn_owners"
    puts "xpp row: $ptat_owners"
    puts "xm0 row: $lv_owners"

    set turn [mirror_row turn sg13_hv_pmos $finger [dict get $xp0 l] $turn_owners $x0 $turn_y 0]
    set ptat [mirror_row ptat sg13_hv_pmos $finger [dict get $xpp l] $ptat_owners $x0 $ptat_y 1]
    set lv [mirror_row lv sg13_lv_nmos $lv_finger [dict get $xm0 l] $lv_owners $x0 $lv_y 0]
    foreach row [list $turn $ptat $lv] { rail_columns $row }
    set right [max 163.86 [expr {[column_x $turn [dict get $turn nf]] + 1.3}]]

    # drain straps
    diode_strap $turn pd0
    drain_straps $turn {pd0 wa igt vbn igd}
    diode_strap $ptat pdp
    drain_straps $ptat {pdp vbp igd}
    drain_straps $lv {m0d m1d m2d}

    # vcc between the p-type rows, 2.3 mA on 3.2 um of Metal2, wells merged under it
    set ptat_top [dict get $ptat ring]
    set turn_bottom [dict get $turn ring]
    set ptat_right [expr {[column_x $ptat [dict get $ptat nf]] + 0.51}]
    rect metal1 0 [expr {$ptat_top - 0.08}] $right [expr {$turn_bottom + 0.08}]
    via1 0.2 [expr {$ptat_top + 0.4}] [expr {$right - 0.2}] [expr {$turn_bottom - 1.2}]
    rect metal2 0.2 [expr {$ptat_top + 0.4}] [expr {$right - 0.2}] [expr {$turn_bottom - 0.4}]
    rect nwell -0.77 $ptat_top [expr {$ptat_right + 0.77}] $turn_bottom
    label_port vcc metal2 [expr {$right / 2}] [expr {$turn_bottom - 0.8}]

    # gnd under the lv row with a substrate tap the whole width, 2.9 mA on 2.7 um of Metal2
    set lv_bottom [dict get $lv ring]
    rect metal1 0 $bottom $right [expr {$lv_bottom + 0.08}]
    substrate_tap 0.4 [expr {$bottom + 0.4}] [expr {$right - 0.4}] [expr {$lv_bottom - 0.6}]
    via1 0.4 [expr {$bottom + 0.4}] [expr {$right - 0.4}] [expr {$lv_bottom - 0.6}]
    rect metal2 0 $bottom $right [expr {$lv_bottom - 0.3}]
    label_port gnd metal2 [expr {$right / 2}] [expr {$bottom + 0.2}]

    # lv row gates: the diode's four fingers and its two drain columns on a Metal1 bar,
    # the copies' gates on Metal2 either side, joined over the ring on the vgn line
    set lv_nf [dict get $lv nf]
    set gate_y [dict get $lv gate_y]
    set first [lsearch $lv_owners m0d]
    set c1 [expr {2 * $first + 2}]
    set c2 [expr {$c1 + 2}]
    rect metal1 [expr {[pad_x $lv [expr {$c1 - 1}]] - 0.44}] [expr {$gate_y - 0.105}] \
        [expr {[pad_x $lv $c2] + 0.44}] [expr {$gate_y + 0.105}]
    foreach c [list $c1 $c2] {
        set x [column_x $lv $c]
        rect metal1 [expr {$x - 0.13}] [dict get $lv far] [expr {$x + 0.13}] $gate_y
    }
    set left_end [expr {$c1 - 2}]
    set right_start [expr {$c2 + 1}]
    rect metal2 [expr {[pad_x $lv 1] - 0.39}] [expr {$gate_y - 0.145}] \
        [expr {[pad_x $lv $left_end] + 0.39}] [expr {$gate_y + 0.145}]
    rect metal2 [expr {[pad_x $lv $right_start] - 0.39}] [expr {$gate_y - 0.145}] \
        [expr {[pad_x $lv [expr {$lv_nf - 2}]] + 0.39}] [expr {$gate_y + 0.145}]
    set left_stub [pad_x $lv $left_end]
    set right_stub [pad_x $lv $right_start]
    foreach x [list $left_stub $right_stub] {
        rect metal2 [expr {$x - 0.2}] $gate_y [expr {$x + 0.2}] [lindex $vgn_line 1]
    }
    set cg_stack 23.5
    rect metal2 $cg_stack [lindex $vgn_line 0] $right_stub [lindex $vgn_line 1]

    # m0d up from a diode gate pad on Metal3
    set m0d_x [pad_x $lv $c1]
    via_at via2 metal2 metal3 $m0d_x $gate_y

    # hv cascodes, gates on one iref line
    set cascode_l [dict get $xm0c l]
    set cascode_finger [expr {double([dict get $xm0c w]) / [dict get $xm0c ng]}]
    set centre [column_x $lv [expr {$c1 + 1}]]
    set cascode_pitch 0.83
    set places [list xm1c 28.5 xm0c [expr {$centre - $cascode_pitch}] xm2c 53.0]
    set source_strap [list [expr {$cascode_y - 0.85}] [expr {$cascode_y - 0.25}]]
    set drain_strap [list [expr {$cascode_y + 0.2}] [expr {$cascode_y + 0.8}]]
    foreach {device x} $places {
        set nf [dict get [set $device] ng]
        place $device sg13g2::sg13_hv_nmos D0 $x $cascode_y [list "" [list w $cascode_finger l $cascode_l nf $nf \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 guard 1 set_y_to_guard 0.47]]
        set pitch [expr {[lindex [pin $device S1] 0] - $x}]
        if {abs($pitch - $cascode_pitch) > 0.001} { error "cascode pitch $pitch" }
        set last [expr {$x + $nf * $pitch}]
        rect metal2 $x [lindex $source_strap 0] $last [lindex $source_strap 1]
        if {$nf > 2} {
            rect metal2 [expr {$x + $pitch}] [lindex $drain_strap 0] [expr {$last - $pitch}] [lindex $drain_strap 1]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set strap [expr {$k % 2 ? $drain_strap : $source_strap}]
            column_via via1 metal1 metal2 [expr {$x + $k * $pitch}] [expr {[lindex $strap 0] + 0.05}] [expr {[lindex $strap 1] - 0.05}]
        }
        dict set cascode $device [list $x $last]
        # ring to the lv row's ring on Metal1
        set tie_x [expr {$x - 0.51 + 0.15}]
        rect metal1 [expr {$tie_x - 0.15}] [expr {$lv_y + $lv_finger / 2 + 0.76}] \
            [expr {$tie_x + 0.15}] [expr {$cascode_y - $cascode_finger / 2 - 0.57}]
    }
    set cascode_gate [lindex [pin xm1c G0] 1]
    lassign [dict get $cascode xm1c] line_left
    lassign [dict get $cascode xm2c] - line_right
    rect metal2 [expr {$line_left + 0.3}] [expr {$cascode_gate - 0.145}] [expr {$line_right - 0.3}] [expr {$cascode_gate + 0.145}]
    lassign [dict get $cascode xm0c] x
    set iref_x [expr {$x + $cascode_pitch}]
    rect metal2 [expr {$iref_x - 0.3}] [lindex $drain_strap 0] [expr {$iref_x + 0.3}] $cascode_gate

    # m1d, m2d and m0d up to the cascode sources
    set lv_m1d [strap_y $lv 1]
    set lv_m2d [strap_y $lv 2]
    set source_mid [middle $source_strap]
    foreach x {33.0 60.0} range [list $lv_m1d $lv_m2d] half {0.4 0.6} {
        land $x [middle $range] $half
        trunk $x [lindex $range 0] [expr {$source_mid + 0.3}] $half
        land $x $source_mid $half
    }
    trunk $m0d_x [expr {$gate_y - 0.18}] [expr {$source_mid + 0.3}] 0.3
    land $m0d_x $source_mid 0.3

    # gate line filter, xrg from m0d to the vgn line and xcg over the left of the lv rows
    set rg_y 8.1
    rppd xrg $xrg 44.0 $rg_y clockwise
    lassign [pin xrg R1] rg_m0d
    lassign [pin xrg R2] rg_vgn
    via_at via2 metal2 metal3 $rg_m0d $rg_y
    rect metal3 $rg_m0d [expr {$rg_y - 0.2}] [expr {$m0d_x + 0.3}] [expr {$rg_y + 0.2}]
    rect metal2 [expr {$rg_vgn - 0.185}] [lindex $vgn_line 0] [expr {$rg_vgn + 0.185}] $rg_y
    set cg_half [expr {$xcg / 2.0 + 0.6}]
    set cg_x [expr {0.5 + $cg_half}]
    set cg_y [expr {$bottom + 0.4 + $cg_half}]
    mim ccg $xcg $cg_x $cg_y
    stack $cg_stack [middle $vgn_line] true
    rect metal6 $cg_x [expr {[middle $vgn_line] - 0.82}] $cg_stack [expr {[middle $vgn_line] + 0.82}]
    tower $cg_x [expr {$bottom + 1.2}] 0.69 2 5

    # trunks from the p-type rows
    set turn_top [expr {[dict get $turn gate_y] + 0.6}]
    # pd0 down to xm1c's drain
    set x 35.5
    land $x [middle [list [expr {[dict get $turn edge] - 1.0}] [expr {[dict get $turn edge] - 0.4}]]]
    trunk $x [middle $drain_strap] [expr {[dict get $turn edge] - 0.4}]
    land $x [middle $drain_strap]
    # iref from the cascode gates up to the top edge
    set x 49.9
    via_at via2 metal2 metal3 $x $cascode_gate
    trunk $x $cascode_gate $turn_top 0.3
    label_port iref metal3 $x [expr {$turn_top - 0.3}]
    # igt and igd down to the bottom edge
    foreach x {86.0 75.0} row [list $turn $ptat] k {2 2} net {igt igd} {
        set y [middle [strap_y $row $k]]
        land $x $y
        trunk $x $bottom $y
        label_port $net metal3 $x [expr {$bottom + 0.4}]
    }
    # igd's share from the p-type turn-around joins the same trunk
    set y [middle [strap_y $turn 4]]
    land 75.0 $y
    trunk 75.0 [middle [strap_y $ptat 2]] $y
    # ihc from xm2c's drain down to the bottom edge, 1 mA through three cuts
    set x 66.0
    land $x [middle $drain_strap] 0.6
    trunk $x $bottom [lindex $drain_strap 1] 0.6
    label_port ihc metal3 $x [expr {$bottom + 0.4}]

    # npn references and widlar pair in one line, resistors under them
    set wa_x 103.5
    set wb_x 110.2
    set wb_centre [expr {$wb_x + [npn_span $xqwb] - 0.925}]
    set qr_x 129.85
    set qp_x 136.55
    npn xqwa $xqwa $wa_x $npn_y
    npn xqwb $xqwb $wb_centre $npn_y
    npn xqr $xqr $qr_x $npn_y
    npn xqp $xqp $qp_x $npn_y
    set wc_y 20.0
    npn xqwc $xqwc $wb_centre $wc_y

    set res_bottom 0.6
    foreach device {xrr xrp xrw} x [list $qr_x $qp_x $wb_centre] {
        set size [set $device]
        rppd $device $size $x [expr {$res_bottom + [dict get $size l] + 0.56}]
        lassign [pin $device R1] - top
        set half [expr {[dict get $size w] / 2.0 - 0.07}]
        rect metal2 [expr {$x - $half}] [expr {$top - 0.185}] [expr {$x + $half}] [expr {$npn_y + $e1}]
        emitter_strip $x $npn_y [set [dict get {xrr xqr xrp xqp xrw xqwb} $device]] $half
        rect metal2 [expr {$x - $half}] [expr {$lv_bottom - 0.3}] [expr {$x + $half}] [expr {$res_bottom + 0.185}]
    }
    # xqwa's emitter straight to gnd
    rect metal2 [expr {$wa_x - 0.9}] [expr {$lv_bottom - 0.3}] [expr {$wa_x + 0.9}] [expr {$npn_y + $e1}]
    emitter_strip $wa_x $npn_y $xqwa

    # diode connections, xqwb's base with xqwa on wa
    foreach x [list $wa_x $qr_x $qp_x] { diode_npn $x $npn_y }
    base_strip $wb_centre $npn_y $xqwb 0.05
    rect metal1 $wa_x [expr {$npn_y + [lindex $npn_base 0]}] $wb_centre [expr {$npn_y + [lindex $npn_base 1]}]

    # wc from xqwb's collector up to xqwc's emitter, lifted off xqwb's emitter Metal2
    set wb_span [npn_span $xqwb]
    lassign [npn_collector $xqwb] d1 d2
    set lift [expr {$npn_y + $d1 + 0.45}]
    rect metal1 [expr {$wb_centre - $wb_span}] [expr {$npn_y + $d1}] [expr {$wb_centre + $wb_span}] [expr {$lift + 0.6}]
    via1 [expr {$wb_centre - 0.9}] $lift [expr {$wb_centre + 0.9}] [expr {$lift + 0.6}]
    rect metal2 [expr {$wb_centre - 0.9}] $lift [expr {$wb_centre + 0.9}] [expr {$wc_y + $e1 + 0.4}]
    emitter_strip $wb_centre $wc_y $xqwc

    # wa trunk from the turn-around down beside xqwa
    npn_feed $turn 1 101.0 $npn_y $npn_y $wa_x

    # vbn trunk from the turn-around to xqr, to xqwc's base and over Metal4 to xcr
    set vbn_x 127.3
    npn_feed $turn 3 $vbn_x $bottom $npn_y $qr_x
    base_strip $wb_centre $wc_y 1 0.05
    set y [expr {$wc_y + [middle $npn_base]}]
    rect metal1 $wb_centre [expr {$wc_y + [lindex $npn_base 0]}] $vbn_x [expr {$wc_y + [lindex $npn_base 1]}]
    tower $vbn_x $y 0.45 1 3
    label_port vbn metal3 $vbn_x [expr {$bottom + 0.4}]

    # pdp from the ptat row's diode strap round to xqwc's collector
    set pdp_y [expr {[dict get $ptat edge] + 0.6}]
    set x 99.5
    set pdp_line 21.6
    rect metal2 [pad_x $ptat [expr {[dict get $ptat nf] - 2}]] [expr {$pdp_y - 0.3}] [expr {$x + 0.4}] [expr {$pdp_y + 0.3}]
    land $x $pdp_y
    trunk $x $pdp_y $pdp_line
    via via3 metal3 metal4 [expr {$x - 0.4}] [expr {$pdp_line - 0.4}] [expr {$x + 0.4}] [expr {$pdp_line + 0.4}]
    set riser_x [expr {$wb_centre + 2.1}]
    rect metal4 $x [expr {$pdp_line - 0.3}] $riser_x [expr {$pdp_line + 0.3}]
    collector_strip $wb_centre $wc_y 1
    lassign [npn_collector 1] c1 c2
    rect metal1 $wb_centre [expr {$wc_y + $c1}] [expr {$riser_x + 0.45}] $pdp_line
    tower $riser_x $pdp_line 0.45 1 4

    # vbp on Metal4 from the ptat row to xqp and xcp
    set vbp_y [middle [strap_y $ptat 1]]
    set x [expr {$ptat_right - 2}]
    land $x $vbp_y
    via via3 metal3 metal4 [expr {$x - 0.4}] [expr {$vbp_y - 0.3}] [expr {$x + 0.4}] [expr {$vbp_y + 0.3}]
    set cap_x 147.1
    set stack_x 156.0
    rect metal4 $x [expr {$vbp_y - 0.3}] $stack_x [expr {$vbp_y + 0.3}]
    set x [expr {$qp_x - 2.35}]
    via via3 metal3 metal4 [expr {$x - 0.4}] [expr {$vbp_y - 0.3}] [expr {$x + 0.4}] [expr {$vbp_y + 0.3}]
    trunk $x $bottom $vbp_y
    tower $x $npn_y 0.45 1 3
    rect metal1 $x [expr {$npn_y - 0.2}] [expr {$qp_x - 0.6}] [expr {$npn_y + 0.2}]
    label_port vbp metal3 $x [expr {$bottom + 0.4}]

    # xcr and xcp beside the references, bottom plates to gnd on Metal5
    set cap_half [expr {$xcr / 2.0 + 0.6}]
    set cr_y [expr {1.0 + $cap_half}]
    set cp_y [expr {$cr_y + 2 * $cap_half + 0.8}]
    mim ccr $xcr $cap_x $cr_y
    mim ccp $xcp $cap_x $cp_y
    rect metal5 [expr {$cap_x - $cap_half}] [expr {$bottom + 0.4}] [expr {$cap_x + $cap_half}] $cp_y
    tower $cap_x [expr {$bottom + 1.2}] 0.69 2 5
    via via3 metal3 metal4 [expr {$vbn_x - 0.4}] 6.3 [expr {$vbn_x + 0.4}] 6.9
    rect metal4 $vbn_x 6.3 $stack_x 6.9
    foreach y [list $cr_y $cp_y] line [list 6.6 $vbp_y] {
        stack $stack_x $y true
        rect metal4 [expr {$stack_x - 0.45}] [min $y $line] [expr {$stack_x + 0.45}] [max $y $line]
        rect metal6 $cap_x [expr {$y - 0.82}] $stack_x [expr {$y + 0.82}]
    }

    # substrate ties beside the npn line
    foreach x1 {98.9 140.6} {
        substrate_tap $x1 [expr {$lv_bottom - 0.6}] [expr {$x1 + 0.8}] 13.5
    }
    finish mirror_bank
}

draw_mirror_bank $mirror_bank
quit -noprompt
