source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/follower_inverter.sp
set follower_inverter {
    pair_nx 3
    tail_nx 4
    degeneration {w 3 l 0.62}
    peaking 5
    tail_res {w 5 l 3.362}
    load_res {w 8 l 1.865}
}

kit_npn follower_inverter [list [dict get $follower_inverter pair_nx] [dict get $follower_inverter tail_nx]]

# follower_inverter, side a left of x = 0 and side b its mirror image
proc draw_follower_inverter {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load follower_inverter -silent
    set pair_x 7.5
    set tail_x 20
    set tail_y -10
    set tail_res_x 29.5

    # degeneration between the emitters, turned to lie across the axis
    rppd re $degeneration 0 0 {clockwise}
    set ends [lsort -real [list [lindex [pin re R1] 0] [lindex [pin re R2] 0]]]

    foreach side {a b} sign {-1 1} inp {inp inn} b {bn bp} e {ea eb} {
        set turn [expr {$sign > 0 ? "sideways" : ""}]

        # inverter device and its load
        set x [expr {$sign * $pair_x}]
        npn q$side $pair_nx $x 0 $turn
        set span [npn_span $pair_nx]
        lassign [npn_collector $pair_nx] c1 c2
        rppd rl$side $load_res $x 8.0
        lassign [pin rl$side R2] - r2y
        # b carries the hold current as well, so Metal1 and Metal2 together
        # three rows of vias at most, or the wider array spacing applies
        rect metal1 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$r2y + 0.2}]
        rect metal2 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$r2y + 0.2}]
        via1 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$c1 + 1.1}]
        label_port $b metal2 $x 3.0
        lassign [pin rl$side R1] - r1y
        rect metal2 [expr {$x - 2}] [expr {$r1y - 0.2}] [expr {$x + 2}] 12

        # base down to the input pin
        rect metal1 [expr {$x - $span}] [lindex $npn_base 0] [expr {$x + $span}] [lindex $npn_base 1]
        rect metal1 [expr {$x - 0.5}] [lindex $npn_base 1] [expr {$x + 0.5}] -24
        label_port $inp metal1 $x -23.5

        # tail device, collector up to the emitter bus
        set xt [expr {$sign * $tail_x}]
        npn t$side $tail_nx $xt $tail_y $turn
        set tspan [npn_span $tail_nx]
        lassign [npn_collector $tail_nx] c1 c2
        rect metal1 [expr {$xt - $tspan}] [expr {$tail_y + $c1}] [expr {$xt + $tspan}] 0.77
        via1 [expr {$xt - $tspan}] -0.5 [expr {$xt + $tspan}] 0.6

        # emitter bus from the degeneration to the tail, 1.5 um of Metal2 for 2 mA
        set end [lindex $ends [expr {$sign > 0}]]
        rect metal2 $end [lindex $npn_emitter 0] $xt [lindex $npn_emitter 1]

        # tail resistor beside the tail device
        set xr [expr {$sign * $tail_res_x}]
        rppd rt$side $tail_res $xr $tail_y
        rect metal2 $xt [expr {$tail_y - 0.785}] $xr [expr {$tail_y + 0.77}]
        lassign [pin rt$side R2] - r2y
        rect metal2 [expr {$xr - 1}] $r2y [expr {$xr + 1}] -20

        # tail base to the vbn line
        set by [expr {$tail_y + [lindex $npn_base 0]}]
        rect metal1 [expr {$xt - $tspan}] $by [expr {$xt + $tspan}] [expr {$tail_y + [lindex $npn_base 1]}]
        rect metal1 [expr {$xt - 0.5}] $by [expr {$xt + 0.5}] -17
        via1 [expr {$xt - 0.5}] -17.5 [expr {$xt + 0.5}] -16.5
    }

    # peaking mims across the degeneration, one each way so that both emitters carry
    # one bottom plate; stacked on the axis, a above b, each emitter reached by a
    # Metal2 drop from its bus at x = -+4.5
    set half [expr {$peaking / 2.0 + 0.6}]
    set ya [expr {-2.0 - $half}]
    set yb [expr {$ya - 2 * $half - 1.0}]
    foreach x {-4.5 4.5} {
        rect metal2 [expr {$x - 0.5}] [expr {$yb - 0.45}] [expr {$x + 0.5}] 0
    }
    mim cpa $peaking 0 $ya
    mim cpb $peaking 0 $yb
    # a: top plate to ea, bottom plate to eb
    stack -4.5 $ya true
    rect metal6 -4.5 [expr {$ya - 0.82}] 0 [expr {$ya + 0.82}]
    stack 4.5 $ya
    rect metal5 $half [expr {$ya - 0.45}] 4.5 [expr {$ya + 0.45}]
    # b: top plate to eb, bottom plate to ea
    stack 4.5 $yb true
    rect metal6 0 [expr {$yb - 0.82}] 4.5 [expr {$yb + 0.82}]
    stack -4.5 $yb
    rect metal5 -4.5 [expr {$yb - 0.45}] [expr {-$half}] [expr {$yb + 0.45}]

    # rails, vbn line and the substrate tap
    rect metal2 -32 12 32 20
    label_port vcc metal2 0 16
    rect metal2 [expr {-$tail_x - 0.5}] -17.5 [expr {$tail_x + 0.5}] -16.5
    label_port vbn metal2 0 -17
    rect metal2 -32 -23 32 -20
    substrate_tap -3 -21.8 3 -20.2
    rect metal1 -6 -21.8 3 -20.2
    via1 -6 -21.8 -4.5 -20.2
    label_port gnd metal2 0 -21
    finish follower_inverter
}

draw_follower_inverter $follower_inverter
quit -noprompt
