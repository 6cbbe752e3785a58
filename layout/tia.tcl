source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/tia.sp
set tia {
    pair_nx 6
    tail_nx 8
    load {w 7.5 l 2.667}
    feedback {w 4 l 1.3}
    degeneration {w 8 l 1.04}
    tail_res {w 7.5 l 3.096}
}

kit_npn tia [list [dict get $tia pair_nx] [dict get $tia tail_nx]]

# pin to pin length of a straight rppd
proc rppd_length {size} { expr {[dict get $size l] + 0.56} }

# half widths of an rppd head's Metal1 and Metal2
proc head_metal1 {size} { expr {[dict get $size w] / 2.0 - 0.02} }
proc head_metal2 {size} { expr {[dict get $size w] / 2.0 - 0.07} }

# tia, side a left of x = 0 and side b its mirror image
# rows from the top: vcc, loads, pair with the feedback resistors outside it, tails with
# their resistors outside them, vbn, gnd
proc draw_tia {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load tia -silent
    set pair_x 10.8
    set tail_x 11.5
    set tail_y -8
    set feedback_x 22
    set tail_res_x 25.7
    set load_y 5.0
    set vbn_y -12.3
    set edge 31.5
    set span [npn_span $pair_nx]
    set tspan [npn_span $tail_nx]
    lassign [npn_collector $pair_nx] c1 c2
    lassign [npn_collector $tail_nx] d1 d2
    lassign $npn_base b1 b2
    lassign $npn_emitter e1 e2
    set base_y [expr {($b1 + $b2) / 2.0}]
    set vcc_y [expr {$load_y + [rppd_length $load]}]
    set load_metal1 [head_metal1 $load]
    set load_metal2 [head_metal2 $load]
    set tail_metal1 [head_metal1 $tail_res]
    set tail_metal2 [head_metal2 $tail_res]
    set feedback_metal2 [head_metal2 $feedback]
    set gnd_top -13.3
    set tap_top -14.45
    set tap_bottom -15.65

    # degeneration between the emitters, turned to lie across the axis
    rppd re $degeneration [expr {[rppd_length $degeneration] / 2.0}] 0 {clockwise}
    set ends [lsort -real [list [lindex [pin re R1] 0] [lindex [pin re R2] 0]]]

    foreach side {a b} s {-1 1} in {inp inn} out {outn outp} back {fa fb} {
        set turn [expr {$s > 0 ? "sideways" : ""}]
        set x [expr {$s * $pair_x}]
        set xt [expr {$s * $tail_x}]
        set xf [expr {$s * $feedback_x}]
        set xr [expr {$s * $tail_res_x}]

        # pair device and its load, 4 mA up the full span on Metal1 and Metal2
        npn q$side $pair_nx $x 0 $turn
        rppd rc$side $load $x $vcc_y
        rect metal1 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$load_y + 0.2}]
        rect metal2 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$load_y + 0.2}]
        via1 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$c1 + 1.1}]
        label_port $out metal2 $x 3.0

        # load head to the rail, two via rows above its own
        rect metal1 [expr {$x - $load_metal1}] [expr {$vcc_y - 0.145}] [expr {$x + $load_metal1}] [expr {$vcc_y + 1.4}]
        via1 [expr {$x - $load_metal2}] [expr {$vcc_y + 0.38}] [expr {$x + $load_metal2}] [expr {$vcc_y + 1.4}]

        # base out to the feedback resistor, widened once outside the kit cell
        # cover the whole base strip, because Magic leaves the kit cell's base open under a partial overlap
        # metal1 wider than the base strip inside the cell stalls Magic's extraction
        set outside [expr {$x + $s * ($span + 2.6)}]
        rect metal1 $outside $b1 [expr {$x - $s * ($span + 0.05)}] $b2
        rect metal1 $outside -1.5 $xf -0.8
        rppd rf$side $feedback $xf [expr {$base_y + [rppd_length $feedback]}]
        label_port $in metal1 [expr {($outside + $xf) / 2.0}] $base_y

        # far end of the feedback resistor brought back beside the collector strap, so that
        # the top level joins fa to outn (fb to outp) across a 0.5 um gap
        lassign [pin rf$side R1] - top
        set stub [expr {$x + $s * ($span + 0.5)}]
        rect metal2 [expr {$xf - $s * ($feedback_metal2 - 1)}] [expr {$top - 0.185}] [expr {$xf - $s * $feedback_metal2}] 3.0
        rect metal2 [expr {$xf - $s * ($feedback_metal2 - 1)}] 1.8 $stub 3.0
        label_port $back metal2 [expr {$stub + $s * 0.5}] 2.4

        # tail device, its collector landing under the pair
        npn t$side $tail_nx $xt $tail_y $turn
        set landing [expr {$tail_y + $d1 + 0.4}]
        rect metal1 [expr {$xt - $tspan}] [expr {$tail_y + $d1}] [expr {$xt + $tspan}] [expr {$landing + 1.2}]
        via1 [expr {$xt - $tspan}] $landing [expr {$xt + $tspan}] [expr {$landing + 1.2}]

        # ea from the pair's emitters down to the tail collector, 4 mA over the pair's full span,
        # and across to the degeneration
        rect metal2 [expr {$x - $span}] $landing [expr {$x + $span}] $e2
        set end [lindex $ends [expr {$s > 0}]]
        rect metal2 $end $e1 [expr {$x - $s * $span}] $e2

        # tail emitters out to the tail resistor on 1.55 um of Metal2 and Metal3
        set far [expr {$xr + $s * $tail_metal2}]
        rect metal2 [expr {$xt + $s * $tspan}] [expr {$tail_y + $e1}] $far [expr {$tail_y + $e2}]
        rect metal3 [expr {$xt - $s * $tspan}] [expr {$tail_y + $e1}] $far [expr {$tail_y + $e2}]
        via2 [expr {$xt - $tspan}] [expr {$tail_y - 0.6}] [expr {$xt + $tspan}] [expr {$tail_y + 0.6}]
        via2 [expr {$xr - $tail_metal2}] [expr {$tail_y - 0.6}] [expr {$xr + $tail_metal2}] [expr {$tail_y + 0.6}]

        # tail resistor, each head helped by a Metal1 strap and its own vias
        rppd rt$side $tail_res $xr [expr {$tail_y - 0.5}]
        lassign [pin rt$side R1] - high
        lassign [pin rt$side R2] - low
        rect metal1 [expr {$xr - $tail_metal1}] [expr {$high - 0.145}] [expr {$xr + $tail_metal1}] [expr {$tail_y + $e2}]
        via1 [expr {$xr - $tail_metal2}] [expr {$high + 0.38}] [expr {$xr + $tail_metal2}] [expr {$tail_y + 0.7}]
        rect metal1 [expr {$xr - $tail_metal1}] $tap_top [expr {$xr + $tail_metal1}] [expr {$low + 0.145}]
        rect metal2 [expr {$xr - $tail_metal2}] $gnd_top [expr {$xr + $tail_metal2}] [expr {$low + 0.185}]
        via1 [expr {$xr - $tail_metal2}] [expr {$low - 1.4}] [expr {$xr + $tail_metal2}] [expr {$low - 0.38}]

        # tail base down to the vbn line
        set by [expr {$tail_y + $b1}]
        rect metal1 [expr {$xt - $tspan - 0.05}] $by [expr {$xt + $tspan + 0.05}] [expr {$tail_y + $b2}]
        rect metal1 [expr {$xt - 0.5}] [expr {$vbn_y - 0.5}] [expr {$xt + 0.5}] $by
        via1 [expr {$xt - 0.5}] [expr {$vbn_y - 0.5}] [expr {$xt + 0.5}] [expr {$vbn_y + 0.5}]

        # substrate ties up the outer edge
        set tie [lsort -real [list [expr {$s * ($edge - 0.2)}] [expr {$s * ($edge - 1.0)}]]]
        substrate_tap [lindex $tie 0] $tap_bottom [lindex $tie 1] 4.0
    }

    # vcc rail, 2 x 5 mA at fast on 5 um of Metal2
    rect metal2 -$edge [expr {$vcc_y - 0.2}] $edge [expr {$vcc_y + 4.8}]
    label_port vcc metal2 0 [expr {$vcc_y + 2.3}]

    # vbn line
    rect metal2 [expr {-$tail_x - 0.5}] [expr {$vbn_y - 0.5}] [expr {$tail_x + 0.5}] [expr {$vbn_y + 0.5}]
    label_port vbn metal2 0 $vbn_y

    # tie between the tails, down to the rail on Metal1
    substrate_tap -0.4 -10.8 0.4 -5.4
    rect metal1 -0.4 $tap_top 0.4 -10.8

    # gnd rail as wide as vcc, with its tap, Metal1 and Metal2 joined along the whole tap
    set inner [expr {$edge - 0.2}]
    rect metal2 -$edge [expr {$gnd_top - 5}] $edge $gnd_top
    substrate_tap -$inner $tap_bottom $inner $tap_top
    via1 [expr {-$inner + 0.9}] $tap_bottom [expr {$inner - 0.9}] $tap_top
    label_port gnd metal2 0 [expr {$gnd_top - 2.5}]
    finish tia
}

draw_tia $tia
quit -noprompt
