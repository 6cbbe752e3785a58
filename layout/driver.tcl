source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/driver.sp
set driver {
    pair_nx 8
    cascode_nx 6
    degeneration {w 4 l 1.07}
    diode {w 5 l 0.13 ng 2}
    diode_cap 10
    tail {w 100 l 0.13 ng 40}
}

kit_npn driver [list [dict get $driver pair_nx] [dict get $driver cascode_nx]]

# driver, side p left of x = 0 and side n its mirror image
# rows from the top: cascode base line, cascodes, input pair, en bus, ep bus, tail row, gnd, diode cap
proc draw_driver {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load driver -silent
    set pair_x 12.5
    set cascode_y 8
    set row_y -11.5
    set edge 24.3
    set vcc_y 15.5
    lassign $npn_emitter e1 e2
    lassign [npn_collector $pair_nx] c1 c2
    set pair_span [npn_span $pair_nx]
    set cascode_span [npn_span $cascode_nx]

    # ep on Metal4 and Metal5 and en on Metal3 and Metal4, 2.25 um each for 9 mA peak
    # the en drains pass two levels under ep on Metal2, because ep and en couple straight
    # across the degeneration (19 fF with both buses on Metal3, 8 fF here)
    set ep_bus [list [expr {$row_y + 2.0}] [expr {$row_y + 4.25}]]
    set en_bus [list [expr {$row_y + 6.25}] [expr {$row_y + 8.5}]]
    set gnd_bus [list [expr {$row_y - 4.5}] [expr {$row_y - 2.0}]]

    # tail row: every drain column serves the two fingers beside it, tails p and n take
    # turns column by column outwards from the diode, and a dummy column closes each end
    set finger [expr {double([dict get $tail w]) / [dict get $tail ng]}]
    if {$finger != double([dict get $diode w]) / [dict get $diode ng]} {
        error "diode and tail fingers differ"
    }
    set half {}
    for {set j 0} {$j < [dict get $tail ng] / 2} {incr j} {
        lappend half [lindex {p n} [expr {$j % 2}]]
    }
    set owners [concat dummy $half [lrepeat [expr {[dict get $diode ng] / 2}] diode] \
        [lreverse $half] dummy]
    set nf [expr {2 * [llength $owners]}]
    set centre [expr {$nf / 2}]
    set label [expr {$centre % 2 ? "S" : "D"}]$centre
    place mt sg13g2::sg13_lv_nmos $label 0 $row_y [list "" [list w $finger l [dict get $tail l] \
        nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]]
    set pitch [expr {[lindex [pin mt S1] 0] - [lindex [pin mt D0] 0]}]
    set gate_y [lindex [pin mt G0] 1]
    set column_top [expr {$row_y + $finger / 2 - 0.07}]
    set column_bottom [expr {$row_y - $finger / 2 + 0.07}]
    set gnd_top [lindex $gnd_bus 1]

    # a column's Metal1 carries 0.26 mA and two fingers build up 0.45 mA peak towards its
    # exit end, so Metal2 joins it over that half. Drains leave upwards and gnd downwards,
    # so no Metal2 of a drain runs beside gnd
    set upper [list [expr {$row_y + 0.05}] [expr {$row_y + 1.0}]]
    set lower [list [expr {$row_y - 1.0}] [expr {$row_y - 0.05}]]

    # gnd columns down to the gnd bus, Metal1 widened to 0.6 um under the row where the
    # drain columns have ended
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [expr {($k - $centre) * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$column_bottom - 0.25}] [expr {$x + 0.13}] $column_bottom
        rect metal1 [expr {$x - 0.3}] $gnd_top [expr {$x + 0.3}] [expr {$column_bottom - 0.25}]
        column_via via1 metal1 metal2 $x {*}$lower
        rect metal2 [expr {$x - 0.13}] $gnd_top [expr {$x + 0.13}] [lindex $lower 1]
    }

    # ep and en buses; ep's via4 array keeps clear of the drains' via3 cuts in its lower part
    set bus_x [expr {($centre - 3) * $pitch + 0.6}]
    lassign $ep_bus p1 p2
    rect metal4 -$bus_x $p1 $bus_x $p2
    rect metal5 -$bus_x $p1 $bus_x $p2
    via via4 metal4 metal5 -$bus_x [expr {$p1 + 1.1}] $bus_x $p2
    via via3 metal3 metal4 -$bus_x [lindex $en_bus 0] $bus_x [lindex $en_bus 1]

    # drain columns up to their bus, two cuts a via level for 0.45 mA peak
    for {set j 0} {$j < [llength $owners]} {incr j} {
        set x [expr {(2 * $j + 1 - $centre) * $pitch}]
        switch [lindex $owners $j] {
            p {
                column_via via1 metal1 metal2 $x {*}$upper
                column_via via2 metal2 metal3 $x {*}$upper
                rect metal3 [expr {$x - 0.13}] [lindex $upper 0] [expr {$x + 0.13}] [expr {$p1 + 0.5}]
                column_via via3 metal3 metal4 $x [expr {$p1 + 0.05}] [expr {$p1 + 0.95}]
            }
            n {
                set y1 [expr {[lindex $en_bus 0] + 0.05}]
                column_via via1 metal1 metal2 $x {*}$upper
                rect metal2 [expr {$x - 0.13}] [lindex $upper 0] [expr {$x + 0.13}] $y1
                column_via via2 metal2 metal3 $x $y1 [expr {$y1 + 0.9}]
            }
            dummy {
                rect metal1 [expr {$x - 0.13}] [expr {$column_bottom - 0.25}] [expr {$x + 0.13}] $gate_y
                rect metal1 [expr {$x - 0.3}] $gnd_top [expr {$x + 0.3}] [expr {$column_bottom - 0.25}]
                rect metal1 [expr {$x - $pitch / 2 - 0.13}] [expr {$gate_y - 0.08}] \
                    [expr {$x + $pitch / 2 + 0.13}] [expr {$gate_y + 0.08}]
            }
            diode {
                # drain onto its gates on Metal1, and igd down on Metal4 from the column
                rect metal1 [expr {$x - 0.13}] $column_top [expr {$x + 0.13}] $gate_y
                foreach cut {via1 via2 via3} below {metal1 metal2 metal3} above {metal2 metal3 metal4} {
                    column_via $cut $below $above $x [lindex $lower 0] [lindex $upper 1]
                }
            }
        }
    }

    # igd along the gate pads between the dummies
    set first 2
    set last [expr {$nf - 3}]
    rect metal1 [expr {($first + 0.5 - $centre) * $pitch - 0.13}] [expr {$gate_y - 0.08}] \
        [expr {($last + 0.5 - $centre) * $pitch + 0.13}] [expr {$gate_y + 0.08}]

    # degeneration between the emitters, turned to lie across the axis
    rppd re $degeneration 0 0 {clockwise}
    set ends [lsort -real [list [lindex [pin re R1] 0] [lindex [pin re R2] 0]]]

    foreach side {p n} s {-1 1} h {hp hn} out {outn outp} {
        set turn [expr {$s > 0 ? "sideways" : ""}]
        set x [expr {$s * $pair_x}]
        npn q1$side $pair_nx $x 0 $turn
        npn q2$side $cascode_nx $x $cascode_y $turn

        # input on the pair's base strip
        rect metal1 [expr {$x - $pair_span - 0.05}] [lindex $npn_base 0] \
            [expr {$x + $pair_span + 0.05}] [lindex $npn_base 1]
        rect metal1 $x [lindex $npn_base 0] [expr {$x + $s * ($pair_span + 1.0)}] [lindex $npn_base 1]
        label_port $h metal1 [expr {$x + $s * ($pair_span + 0.6)}] [expr {[lindex $npn_base 0] + 0.12}]

        # emitter to the degeneration on Metal2
        set end [lindex $ends [expr {$s > 0}]]
        rect metal2 $end $e1 [expr {$x - $s * ($pair_span - 0.5)}] $e2

        # emitter down to its bus, 9 mA peak on 4.5 um of Metal4 for en and of Metal5 for ep,
        # whose drop crosses en
        rect metal3 [expr {$x - $pair_span}] $e1 [expr {$x + $pair_span}] $e2
        via2 [expr {$x - $pair_span + 0.3}] [expr {$e1 + 0.005}] [expr {$x + $pair_span - 0.3}] [expr {$e2 - 0.005}]
        via via3 metal3 metal4 [expr {$x - 2.25}] [expr {$e1 + 0.005}] [expr {$x + 2.25}] [expr {$e2 - 0.005}]
        if {$s > 0} {
            rect metal4 [expr {$x - 2.25}] [lindex $en_bus 1] [expr {$x + 2.25}] $e2
        } else {
            via via4 metal4 metal5 [expr {$x - 2.25}] [expr {$e1 + 0.005}] [expr {$x + 2.25}] [expr {$e2 - 0.005}]
            rect metal5 [expr {$x - 2.25}] $p1 [expr {$x + 2.25}] $e2
        }

        # pair collector up to the cascode emitter, 9 mA peak on Metal1 and an 11 um Metal2 strap
        set lift [expr {$c1 + 0.45}]
        rect metal1 [expr {$x - $pair_span}] $c1 [expr {$x + $pair_span}] [expr {$lift + 1.3}]
        via1 [expr {$x - $cascode_span}] $lift [expr {$x + $cascode_span}] [expr {$lift + 1.1}]
        rect metal2 [expr {$x - $cascode_span}] $lift [expr {$x + $cascode_span}] $cascode_y

        # cascode collector to its output on the same strap
        set top [expr {$cascode_y + $c1}]
        set lift [expr {$top + 0.45}]
        rect metal1 [expr {$x - $cascode_span}] $top [expr {$x + $cascode_span}] [expr {$lift + 1.3}]
        via1 [expr {$x - $cascode_span}] $lift [expr {$x + $cascode_span}] [expr {$lift + 1.1}]
        rect metal2 [expr {$x - $cascode_span}] $lift [expr {$x + $cascode_span}] [expr {$vcc_y - 1.6}]
        label_port $out metal2 $x [expr {$vcc_y - 2.4}]

        # cascode base out to a riser beside the devices
        set base [expr {$cascode_y + [lindex $npn_base 0]}]
        set riser [expr {$s * 21.2}]
        rect metal1 [expr {$x - $cascode_span - 0.05}] $base [expr {$x + $cascode_span + 0.05}] \
            [expr {$cascode_y + [lindex $npn_base 1]}]
        rect metal1 $x $base [expr {$riser + $s * 0.2}] [expr {$cascode_y + [lindex $npn_base 1]}]
        rect metal1 [expr {$riser - 0.2}] $base [expr {$riser + 0.2}] $vcc_y
        tower $riser $vcc_y 0.45 1 3

        # substrate ties outside the devices, from the gnd bus up to the base line
        set tie [expr {$s * ($edge - 0.4)}]
        substrate_tap [expr {$tie - 0.4}] [expr {$gnd_top - 0.2}] [expr {$tie + 0.4}] [expr {$vcc_y - 2.0}]
    }

    # gnd bus with its substrate tap, 2.5 um each of Metal2 and Metal3 for 9 mA a side
    lassign $gnd_bus g1 g2
    rect metal1 -$edge $g1 $edge $g2
    substrate_tap [expr {-$edge + 0.2}] [expr {$g1 + 0.2}] [expr {$edge - 0.2}] [expr {$g2 - 0.2}]
    via1 -$edge $g1 $edge $g2
    via2 -$edge $g1 $edge $g2
    label_port gnd metal3 [expr {-$edge + 1}] [expr {($g1 + $g2) / 2}]

    # diode cap under the gnd bus, top plate to igd on TopMetal1
    set cap_half [expr {$diode_cap / 2.0 + 0.6}]
    set cap_y [expr {$g1 - 1.6 - $cap_half}]
    set riser_y [expr {$g1 - 0.7}]
    mim cd $diode_cap 0 $cap_y
    rect metal4 -0.2 $riser_y 0.2 [lindex $upper 1]
    stack 0 $riser_y true
    rect metal6 -0.82 $cap_y 0.82 $riser_y
    label_port igd metal4 0 [expr {$row_y - 1.5}]

    # bottom plate to the gnd bus on Metal5
    foreach x {-4.8 4.8} {
        tower $x [expr {($g1 + $g2) / 2}] 0.69 3 5
        rect metal5 [expr {$x - 0.69}] [expr {$cap_y + $cap_half - 0.5}] [expr {$x + 0.69}] [expr {($g1 + $g2) / 2}]
    }

    # cascode base line
    rect metal3 -$edge [expr {$vcc_y - 1.0}] $edge [expr {$vcc_y + 1.0}]
    label_port vb metal3 0 $vcc_y
    finish driver
}

draw_driver $driver
quit -noprompt
