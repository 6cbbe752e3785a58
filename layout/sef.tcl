source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sef: devices as in spice/sef.sp, each tail one device of nf fingers of w
set sef {
    hold_nx 3
    switch_nx 4
    cascode_nx 3
    damping {w 40 l 0.5}
    standing {w 1 l 31}
    cascode_res {w 4 l 5.05}
    hold_cap 6.5
    cascode_cap 26
    tail {w 50 l 1 nf 18}
    diode_cap 10
}

kit_npn sef [list [dict get $sef hold_nx] [dict get $sef switch_nx] [dict get $sef cascode_nx]]

# sef, side p left of x = 0 and side n its mirror image
# rows from the top: cascode base cap, hold caps over their damping resistors, vcc,
# hold followers beside the track devices, cascodes beside the hold devices, tails
proc draw_sef {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load sef -silent
    set inner_x 7
    set outer_x 21
    set row_a 0
    set row_b -8
    set ckt_y -2.7
    set ckh_y -10.2
    set vhc_y -11.4
    set clock_x 24.3
    set gate_y -13
    set edge 36
    set finger 1.38
    set strap_pitch 7.2
    # the tails stand 2.76 um off the axis, room for their diode between two ties
    set first 4.26
    set tie_x 30.16
    dict with tail {}
    set middle [expr {$gate_y - $w / 2.0 - 0.22}]
    set lowest [expr {$middle - 3 * $strap_pitch - 0.6}]
    set rail_y [expr {$middle - $w / 2.0 - 0.6}]
    set hold_span [npn_span $hold_nx]
    set switch_span [npn_span $switch_nx]
    set cascode_span [npn_span $cascode_nx]
    lassign $npn_emitter e1 e2

    foreach side {p n} s {-1 1} b {bp bn} h {hp hn} {
        set turn [expr {$s > 0 ? "sideways" : ""}]
        set x1 [expr {$s * $inner_x}]
        set x2 [expr {$s * $outer_x}]
        set xc [expr {$s * $clock_x}]

        # devices
        npn q1$side $hold_nx $x1 $row_a $turn
        npn q4$side $switch_nx $x2 $row_a $turn
        npn q5$side $cascode_nx $x1 $row_b $turn
        npn q3$side $switch_nx $x2 $row_b $turn


        # vcc onto the hold follower collector, 8 mA peak over 5.5 um of Metal1 and Metal2
        # the Metal2 starts 0.6 um up, clear of the h strap along the emitters
        lassign [npn_collector $hold_nx] c1 c2
        rect metal1 [expr {$x1 - $hold_span}] $c1 [expr {$x1 + $hold_span}] [expr {$c1 + 1.7}]
        via1 [expr {$x1 - $hold_span}] [expr {$c1 + 0.6}] [expr {$x1 + $hold_span}] [expr {$c1 + 1.7}]
        rect metal2 [expr {$x1 - $hold_span}] [expr {$c1 + 0.6}] [expr {$x1 + $hold_span}] 8

        # b from the follower base down to the cascode collector, 4.5 mA of hold current
        # on 3 um of Metal1 and Metal2; the Metal2 stops 0.1 um short of the base, 0.335 um
        # from the kit cell's emitter Metal2, because both are over 0.39 um wide and run
        # side by side for 3 um, where M2.e asks 0.24 um
        set top [expr {$row_a + [lindex $npn_base 1]}]
        set bottom [expr {$row_b + $c1}]
        rect metal1 [expr {$x1 - 1.5}] $bottom [expr {$x1 + 1.5}] $top
        rect metal2 [expr {$x1 - 1.5}] $bottom [expr {$x1 + 1.5}] [expr {$top - 0.1}]
        via1 [expr {$x1 - 1.5}] -4.6 [expr {$x1 + 1.5}] -3.4
        label_port $b metal2 $x1 -2.5

        # the kit cell joins its emitters on Metal2 with its own Via1, so a second array
        # over them breaks V1.a and V1.b and is left out
        # h from the follower emitters across to the track collector, 4.5 mA in track
        # on 1.55 um of Metal2 and Metal3
        set channel [expr {$s * 12}]
        set reach [expr {$hold_span - 0.575}]
        set over [expr {$x2 + $s * $switch_span}]
        lassign [npn_collector $switch_nx] d1 d2
        # the strap over the track collector is lifted 0.45 um off the kit cell's emitter
        # Metal2 (e), and Metal1 carries the collector current up to it
        set lift [expr {$d1 + 0.45}]
        set strap [expr {$lift + 1.55}]
        rect metal1 [expr {$x2 - $switch_span}] $d1 [expr {$x2 + $switch_span}] [expr {$lift + 1.1}]
        via1 [expr {$x2 - $switch_span}] $lift [expr {$x2 + $switch_span}] [expr {$lift + 1.1}]
        foreach metal {metal2 metal3} {
            rect $metal [expr {$x1 - $s * $reach}] $e1 [expr {$channel + $s * 1}] $e2
            rect $metal [expr {$channel - $s * 1}] $e1 [expr {$channel + $s * 1}] $lift
            rect $metal [expr {$channel - $s * 1}] $lift $over $strap
        }
        via2 [expr {$x1 - 1.4}] [expr {$e1 + 0.005}] [expr {$x1 + 1.4}] [expr {$e2 - 0.005}]
        via2 [expr {$x2 - 1.4}] $lift [expr {$x2 + 1.4}] [expr {$strap - 0.04}]

        # riser to the damping resistor on 1 um of Metal4, because it carries only the hold
        # capacitor's charging current and Metal4 keeps it two layers clear of the vcc rail
        via via3 metal3 metal4 [expr {$channel - 0.5}] $lift [expr {$channel + 0.5}] $strap
        rect metal4 [expr {$channel - 0.5}] $lift [expr {$channel + 0.5}] 10.3
        label_port $h metal2 $channel 0

        # y from the cascode emitters to the hold collector and the standing resistor,
        # 4.5 mA in hold on Metal2 and Metal3 beside the switch pair, Metal2 across it
        set jog [expr {$s * 15.75}]
        set reach [expr {$cascode_span - 0.575}]
        lassign [list [expr {$row_b + $e1}] [expr {$row_b + $e2}]] y1 y2
        set yc1 [expr {$row_b + $d1}]
        foreach metal {metal2 metal3} {
            rect $metal [expr {$x1 - $s * $reach}] $y1 [expr {$jog + $s * 0.75}] $y2
            rect $metal [expr {$jog - $s * 0.75}] $y1 [expr {$jog + $s * 0.75}] -4.0
        }
        via2 [expr {$x1 - 1.4}] [expr {$y1 + 0.005}] [expr {$x1 + 1.4}] [expr {$y2 - 0.005}]
        via2 [expr {$jog - 0.75}] [expr {$yc1 + 0.1}] [expr {$jog + 0.75}] -4.1
        rect metal1 [expr {$x2 - $switch_span}] $yc1 [expr {$x2 + $switch_span}] [expr {$yc1 + 1.1}]
        via1 [expr {$x2 - $switch_span}] $yc1 [expr {$x2 + $switch_span}] [expr {$yc1 + 1.1}]
        set rs_x [expr {$s * 32.9}]
        rect metal2 [expr {$jog - $s * 0.75}] $yc1 [expr {$rs_x + $s * 0.5}] -4.0

        # standing resistor down to the middle gnd strap of the tail
        set rs_bottom $middle
        set rs_top [expr {$rs_bottom + [dict get $standing l] + 0.56}]
        if {$rs_top < $yc1 || $rs_top > -4.2} { error "standing resistor top at $rs_top" }
        rppd rs$side $standing $rs_x $rs_top
        rect metal2 $rs_x [expr {$rs_bottom - 0.2}] [expr {$s * $tie_x}] [expr {$rs_bottom + 0.2}]

        # e down from the switch pair to the tails, 4.5 mA (8 mA peak) on 4 um of Metal3
        via2 [expr {$x2 - 2}] [expr {$row_a - 0.69}] [expr {$x2 + 2}] [expr {$row_a + 0.69}]
        via2 [expr {$x2 - 2}] [expr {$row_b - 0.69}] [expr {$x2 + 2}] [expr {$row_b + 0.69}]
        rect metal3 [expr {$x2 - 2}] [expr {$row_a + 0.69}] [expr {$x2 + 2}] $lowest

        # bases: ckt and ckh on Metal5 lines, vhc on a Metal4 line
        # cover the whole base strip, because Magic leaves the kit cell's base open under a partial overlap
        foreach device [list q4$side q3$side q5$side] x [list $xc $xc $x1] \
            y [list $row_a $row_b $row_b] line [list $ckt_y $ckh_y $vhc_y] to {5 5 4} {
            set base [expr {$y + [lindex $npn_base 0]}]
            set span [npn_span [expr {$device eq "q5$side" ? $cascode_nx : $switch_nx}]]
            set xe [expr {$device eq "q5$side" ? $x1 : $x2}]
            rect metal1 [expr {$xe - $span}] $base [expr {$xe + $span}] [expr {$y + [lindex $npn_base 1]}]
            rect metal1 [expr {$x - 0.3}] $base [expr {$x + 0.3}] $line
            tower $x $line 0.45 1 $to
        }

        # tail, gate pads joined across the axis on Metal1
        place m$side sg13g2::sg13_lv_nmos G0 [expr {$s * ($first + 0.69)}] $gate_y \
            [list [expr {$s > 0 ? "" : "sideways"}] \
            [list w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]]
        rect metal1 0 [expr {$gate_y - 0.08}] [expr {$s * ($first + $nf * $finger - 0.21)}] [expr {$gate_y + 0.08}]

        # Metal2 straps across the fingers, e on the odd columns and gnd on the even ones
        # the outer columns are gnd as the model's ad and as assume for an even ng
        # 8 mA peak over four e straps of 1.2 um, and no Metal1 column carries over 0.2 mA
        set last_drain [expr {$s * ($first + ($nf - 1) * $finger + 0.16)}]
        for {set strap -3} {$strap <= 3} {incr strap} {
            set sy [expr {$middle + $strap * $strap_pitch}]
            set drain [expr {$strap % 2 != 0}]
            for {set k $drain} {$k <= $nf} {incr k 2} {
                set fx [expr {$s * ($first + $k * $finger)}]
                via1 [expr {$fx - 0.16}] [expr {$sy - 0.6}] [expr {$fx + 0.16}] [expr {$sy + 0.6}]
            }
            if {$drain} {
                rect metal2 [expr {$s * ($first - 0.16)}] [expr {$sy - 0.6}] $last_drain [expr {$sy + 0.6}]
                via2 [expr {$x2 - 2}] [expr {$sy - 0.6}] [expr {$x2 + 2}] [expr {$sy + 0.6}]
                continue
            }
            set reach [expr {$s * ($tie_x + 0.8)}]
            rect metal2 0 [expr {$sy - 0.6}] $reach [expr {$sy + 0.6}]
            via1 [expr {$s * $tie_x}] [expr {$sy - 0.6}] [expr {$s * ($tie_x + 0.8)}] [expr {$sy + 0.6}]
            foreach column {7 27} {
                set gx [expr {$s * $column}]
                via2 [expr {$gx - 2}] [expr {$sy - 0.6}] [expr {$gx + 2}] [expr {$sy + 0.6}]
            }
        }

        # gnd columns over the tail, 2 x 4 um of Metal3 for the 4.5 mA of a side
        foreach column {7 27} {
            set gx [expr {$s * $column}]
            rect metal3 [expr {$gx - 2}] [expr {$middle + 2 * $strap_pitch + 0.6}] [expr {$gx + 2}] $rail_y
        }
    }

    # the tails' diode, one finger of theirs on the axis, its gate on their gate line
    place md sg13g2::sg13_lv_nmos G 0 $gate_y \
        [list "" [list w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]]
    lassign [pin md S] source_x
    lassign [pin md D] drain_x
    foreach strap {-2 0 2} {
        set sy [expr {$middle + $strap * $strap_pitch}]
        via1 [expr {$source_x - 0.16}] [expr {$sy - 0.6}] [expr {$source_x + 0.16}] [expr {$sy + 0.6}]
    }
    set top_row [expr {$middle + 3 * $strap_pitch}]
    set riser [expr {$top_row + 2.4}]
    via1 [expr {$drain_x - 0.16}] [expr {$top_row - 0.6}] [expr {$drain_x + 0.16}] [expr {$top_row + 0.6}]
    rect metal2 [expr {$drain_x - 0.16}] [expr {$top_row - 0.6}] [expr {$drain_x + 0.16}] [expr {$gate_y + 0.4}]
    rect metal2 [min 0 $drain_x] [expr {$gate_y - 0.2}] [max 0 $drain_x] [expr {$gate_y + 0.2}]
    via_at via1 metal1 metal2 0 $gate_y
    rect metal2 -0.2 [expr {$gate_y - 0.4}] 0.2 [expr {$gate_y + 0.4}]
    label_port igt metal2 0 $gate_y

    # gate line filter over the tails, bottom plate to the gnd straps
    set cap_y [expr {$middle + 2 * $strap_pitch + 0.4}]
    mim ct $diode_cap 0 $cap_y
    stack $drain_x $riser true
    rect metal6 [expr {$drain_x - 0.82}] $cap_y [expr {$drain_x + 0.82}] $riser
    foreach x {-4 4} {
        stack $x [expr {$middle + 2 * $strap_pitch}]
    }

    # substrate ties either side of the diode and outside each tail keep every finger
    # within 14 um of one
    set tie_top [expr {$gate_y - 1.0}]
    set tie_bottom [expr {$rail_y - 1.0}]
    foreach x1 [list -2.85 2.05 [expr {-$tie_x - 0.8}] $tie_x] {
        substrate_tap $x1 $tie_bottom [expr {$x1 + 0.8}] $tie_top
        foreach strap {-2 0 2} {
            set sy [expr {$middle + $strap * $strap_pitch}]
            via1 $x1 [expr {$sy - 0.6}] [expr {$x1 + 0.8}] [expr {$sy + 0.6}]
        }
    }

    # gnd rail and substrate tap under the tails
    rect metal3 -$edge [expr {$rail_y - 2.0}] $edge $rail_y
    substrate_tap -31.7 [expr {$rail_y - 1.6}] 31.7 [expr {$rail_y - 0.4}]
    via1 -31.7 [expr {$rail_y - 1.6}] 31.7 [expr {$rail_y - 0.4}]
    via2 -31.7 [expr {$rail_y - 1.6}] 31.7 [expr {$rail_y - 0.4}]
    label_port gnd metal3 0 [expr {$rail_y - 1.0}]

    # clock and cascode base lines
    rect metal5 -$clock_x [expr {$ckt_y - 0.4}] $clock_x [expr {$ckt_y + 0.4}]
    label_port ckt metal5 0 $ckt_y
    rect metal5 -$clock_x [expr {$ckh_y - 0.4}] $clock_x [expr {$ckh_y + 0.4}]
    label_port ckh metal5 0 $ckh_y
    rect metal4 -$inner_x [expr {$vhc_y - 0.3}] $inner_x [expr {$vhc_y + 0.3}]

    # vcc rail, 2 x 8 mA peak on 4 um of Metal2
    rect metal2 -$edge 4 $edge 8
    label_port vcc metal2 0 6

    # damping resistors in one row above vcc, hold caps side by side over them
    set rd_y 10.5
    set cap_bottom 12.5
    foreach side {p n} s {-1 1} {
        set xr [expr {$s * 21}]
        rppd rd$side $damping $xr [expr {$rd_y + [dict get $damping l] / 2 + 0.28}]
        lassign [pin rd$side R2] - low
        lassign [pin rd$side R1] - high
        if {$low > $high} { lassign [list $high $low] low high }
        set channel [expr {$s * 12}]
        rect metal2 [expr {$channel - 1}] [expr {$low - 0.2}] [expr {$channel + 1}] [expr {$low + 0.2}]
        via2 [expr {$channel - 1}] [expr {$low - 0.185}] [expr {$channel + 1}] [expr {$low + 0.185}]
        via via3 metal3 metal4 [expr {$channel - 1}] [expr {$low - 0.185}] [expr {$channel + 1}] [expr {$low + 0.185}]

        set xh [expr {$s * 5.2}]
        set half [expr {$hold_cap / 2 + 0.6}]
        mim ch$side $hold_cap $xh [expr {$cap_bottom + $half}]
        stack $xh [expr {$high + 0.2}] true
        rect metal6 [expr {$xh - 0.82}] [expr {$high + 0.2}] [expr {$xh + 0.82}] [expr {$cap_bottom + $half}]

        # gnd to the bottom plates down the outer edges on Metal5
        set gx [expr {$s * $edge}]
        rect metal5 [expr {$xh + $s * $half}] [expr {$cap_bottom + 1.5}] $gx [expr {$cap_bottom + 2 * $half - 1.5}]
        rect metal5 [expr {$gx - $s * 2}] [expr {$rail_y - 2.0}] $gx 45.5
        tower [expr {$gx - $s * 1}] [expr {$rail_y - 1.0}] 0.69 3 5
    }

    # cascode base bias, 1 mA through the resistor from vcc and its bypass cap
    set chc_half [expr {$cascode_cap / 2 + 0.6}]
    set chc_y [expr {25 + $chc_half}]
    mim chc $cascode_cap 0 $chc_y
    rect metal5 [expr {-$edge}] 31.5 [expr {$edge}] 45.5
    rppd rhu $cascode_res -20 [expr {23 + [dict get $cascode_res l] + 0.56}]
    lassign [pin rhu R2] - vcc_end
    lassign [pin rhu R1] - vhc_end
    via2 -20.75 [expr {$vcc_end - 0.185}] -19.25 [expr {$vcc_end + 0.185}]
    rect metal3 -20.75 4 -19.25 [expr {$vcc_end + 0.185}]
    via2 -20.75 4.1 -19.25 5.5
    stack -20 $vhc_end true
    rect metal6 -20.82 [expr {$vhc_end - 0.82}] 0 [expr {$vhc_end + 0.82}]
    stack 0 23.4 true
    rect metal6 -0.82 23.4 0.82 $chc_y
    rect metal4 -0.3 23.4 0.3 $vhc_y
    label_port vhc metal4 0 -6
    finish sef
}

draw_sef $sef
quit -noprompt
