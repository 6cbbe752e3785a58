source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/clock_buffer.sp
set clock_buffer {
    termination {w 10 l 1.79}
    divider_up {w 1 l 7.56}
    divider_down {w 1 l 30.6}
    centre_cap 20
    pair_nx 3
    load {w 4 l 0.99}
    shared_load {w 12 l 0.6}
    tail_nx 3
    tail_res {w 7 l 3.3}
    follower_nx 4
    follower_tail_nx 6
    follower_tail_res {w 6 l 3.6}
}

kit_npn clock_buffer [list [dict get $clock_buffer pair_nx] [dict get $clock_buffer tail_nx] \
    [dict get $clock_buffer follower_nx] [dict get $clock_buffer follower_tail_nx]]

# via1 and via2 on one Metal2 pad, large enough for M2.d
proc landing {x y} {
    via_at via1 metal1 metal2 $x $y
    via_at via2 metal2 metal3 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# clock_buffer, side a (clkp, an, ckh) left of x = 0 and side b (clkn, ap, ckt) its mirror image
# rows from the top: vcc, shared load over the two loads, followers beside the pair,
# follower tails under the followers, pair tail on the axis, gnd, termination, divider
proc draw_clock_buffer {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load clock_buffer -silent
    lassign $npn_emitter e1 e2
    lassign $npn_base b1 b2
    set pair_x 7
    set follower_x 20.5
    set follower_y 3.6
    set follower_tail_y -4
    set tail_y -7.6
    set tail_res_y -11.9
    set follower_tail_res_y -8
    set vbn_y -6
    set load_y 4.1
    set shared_y 6.8
    set rail_bottom 7.78
    set rail_top 12.78
    set gnd_top -16.6
    set gnd_bottom -19.6
    set term_y -21
    set stack_y -26.2
    set divider_y -28.5
    set cap_y -14
    set edge 29.8
    set ring_top 14.2
    set ring_bottom -30.6
    set pair_span [npn_span $pair_nx]
    set follower_span [npn_span $follower_nx]
    set follower_tail_span [npn_span $follower_tail_nx]
    set tail_span [npn_span $tail_nx]

    foreach side {a b} s {-1 1} clk {clkp clkn} out {ckh ckt} \
        pair {q1 q2} follower {q4 q3} follower_tail {q7 q6} {
        set turn [expr {$s > 0 ? "sideways" : ""}]
        set xp [expr {$s * $pair_x}]
        set xf [expr {$s * $follower_x}]

        # devices
        npn $pair $pair_nx $xp 0 $turn
        npn $follower $follower_nx $xf $follower_y $turn
        npn $follower_tail $follower_tail_nx $xf $follower_tail_y $turn
        rppd rl$side $load $xp [expr {$load_y + [dict get $load l] + 0.56}]
        rppd rt$side $termination $xp $term_y
        rppd rf$side $follower_tail_res $xf $follower_tail_res_y

        # pair collector up to its load, 3.5 mA peak on 4 um of Metal1
        lassign [npn_collector $pair_nx] c1 c2
        collector_strip $xp 0 $pair_nx [expr {$c2 + 0.4}]
        rect metal1 [expr {$xp - 2}] $c1 [expr {$xp + 2}] [expr {$load_y + 0.145}]

        # collector across to the follower base
        set inner [expr {$xf - $s * ($follower_span + 0.05)}]
        base_strip $xf $follower_y $follower_nx
        rect metal1 [expr {$inner + $s * 0.25}] [expr {$follower_y + $b1 - 0.24}] $xp [expr {$follower_y + $b2}]

        # follower collector onto vcc, 5 mA peak on 7.4 um of Metal1 and 36 vias
        collector_strip $xf $follower_y $follower_nx [expr {$rail_bottom + 1.3}]
        via1 [expr {$xf - $follower_span}] [expr {$rail_bottom + 0.1}] \
            [expr {$xf + $follower_span}] [expr {$rail_bottom + 1.2}]

        # follower tail collector up to the follower emitter, 2.9 mA on 3 um of Metal2 and 14 vias
        # lifted 0.45 um off the tail's emitter Metal2
        lassign [npn_collector $follower_tail_nx] d1 d2
        set lift [expr {$follower_tail_y + $d1 + 0.45}]
        collector_strip $xf $follower_tail_y $follower_tail_nx [expr {$lift + 1.1}]
        via1 [expr {$xf - 1.5}] $lift [expr {$xf + 1.5}] [expr {$lift + 1.1}]
        rect metal2 [expr {$xf - 1.5}] $lift [expr {$xf + 1.5}] $follower_y

        # output up to its port on 2 um of Metal3, over the vcc rail
        via2 [expr {$xf - 1}] [expr {$follower_y + $e1 + 0.005}] [expr {$xf + 1}] [expr {$follower_y + $e2 - 0.005}]
        rect metal3 [expr {$xf - 1}] [expr {$follower_y + $e1}] [expr {$xf + 1}] [expr {$ring_top - 1.2}]
        label_port $out metal3 $xf [expr {$ring_top - 1.7}]

        # follower tail emitter down to its resistor, resistor down to gnd
        rect metal2 [expr {$xf - 1.5}] $follower_tail_y [expr {$xf + 1.5}] $follower_tail_res_y
        lassign [pin rf$side R2] - r2y
        set half [expr {[dict get $follower_tail_res w] / 2.0 - 0.07}]
        rect metal2 [expr {$xf - $half}] [expr {$r2y + 0.185}] [expr {$xf + $half}] $gnd_top

        # follower tail base to the vbn line at its outer end
        set xv [expr {$xf + $s * ($follower_tail_span - 0.3)}]
        base_strip $xf $follower_tail_y $follower_tail_nx
        rect metal1 [expr {$xv - 0.18}] [expr {$vbn_y + 0.18}] [expr {$xv + 0.18}] [expr {$follower_tail_y + $b1}]
        landing $xv $vbn_y

        # pair base down to the top of its termination resistor, clk arrives there
        base_strip $xp 0 $pair_nx
        rect metal1 [expr {$xp - 0.5}] $term_y [expr {$xp + 0.5}] $b1
        label_port $clk metal2 $xp $term_y

        # pair tail base to the vbn line
        set xv [expr {$s * 2.55}]
        rect metal1 [expr {$xv - 0.18}] [expr {$tail_y - 1.78}] [expr {$xv + 0.18}] [expr {$tail_y + $b1}]
        landing $xv [expr {$tail_y - 1.6}]
        rect metal3 [expr {$xv - 0.25}] [expr {$tail_y - 1.6}] [expr {$xv + 0.25}] $vbn_y
    }

    # te: pair emitters on Metal2 and Metal3 for 3.5 mA peak from either side, down to the
    # tail collector on 5.5 um of Metal1
    set reach [expr {$pair_x + $pair_span}]
    rect metal2 -$reach $e1 $reach $e2
    rect metal3 -$reach $e1 $reach $e2
    foreach x [list -$pair_x 0 $pair_x] {
        via2 [expr {$x - 1.4}] [expr {$e1 + 0.005}] [expr {$x + 1.4}] [expr {$e2 - 0.005}]
    }
    npn q5 $tail_nx 0 $tail_y
    lassign [npn_collector $tail_nx] c1 c2
    collector_strip 0 $tail_y $tail_nx [expr {$e2 - 0.05}]
    via1 [expr {-$tail_span}] [expr {$e1 + 0.1}] $tail_span [expr {$e2 - 0.1}]
    base_strip 0 $tail_y $tail_nx

    # tail emitter to its resistor, resistor to gnd
    rppd r5 $tail_res 0 $tail_res_y
    rect metal2 -1.5 $tail_y 1.5 $tail_res_y
    lassign [pin r5 R2] - r2y
    set half [expr {[dict get $tail_res w] / 2.0 - 0.07}]
    rect metal2 -$half [expr {$r2y + 0.185}] $half $gnd_top

    # vbn line
    set reach [expr {$follower_x + $follower_tail_span - 0.3 + 0.25}]
    rect metal3 -$reach [expr {$vbn_y - 0.3}] $reach [expr {$vbn_y + 0.3}]
    label_port vbn metal3 0 $vbn_y

    # loads and the shared load, ct between them on Metal1 to Metal3 for 3.5 mA peak to either
    # load, because a load's own via row takes only 3.6 mA
    rppd rct $shared_load 0 [expr {$shared_y + [dict get $shared_load l] + 0.56}]
    set reach [expr {$pair_x + [dict get $load w] / 2.0 - 0.07}]
    set top [expr {$load_y + [dict get $load l] + 0.56}]
    rect metal1 -$reach [expr {$top - 0.145}] $reach [expr {$shared_y + 0.145}]
    via2 -$reach [expr {$top - 0.185}] $reach [expr {$shared_y + 0.185}]

    # vcc rail, 10 mA on 5 um of Metal2
    rect metal2 -[expr {$edge - 1.2}] $rail_bottom [expr {$edge - 1.2}] $rail_top
    label_port vcc metal2 0 [expr {($rail_bottom + $rail_top) / 2}]

    # gnd rail, 9.6 mA on 3 um of Metal2 and 3 um of Metal3
    rect metal2 -$edge $gnd_bottom $edge $gnd_top
    rect metal3 -$edge $gnd_bottom $edge $gnd_top
    foreach {x1 x2} {-28.6 -9 -5 5 9 28.6} {
        via2 $x1 [expr {$gnd_bottom + 0.1}] $x2 [expr {$gnd_bottom + 1.1}]
        substrate_tap $x1 [expr {$gnd_top - 1.4}] $x2 [expr {$gnd_top - 0.2}]
        via1 $x1 [expr {$gnd_top - 1.4}] $x2 [expr {$gnd_top - 0.2}]
    }
    label_port gnd metal3 0 [expr {($gnd_bottom + $gnd_top) / 2}]

    # centre tap: both termination ends on a 3 um Metal2 plate for 4 mA peak of clock,
    # the mim over the tail and termination with its bottom plate on gnd
    lassign [pin rta R2] - r2y
    set reach [expr {$pair_x + [dict get $termination w] / 2.0 - 0.07}]
    rect metal2 -$reach $stack_y $reach [expr {$r2y + 0.185}]
    mim ccm $centre_cap 0 $cap_y
    stack 0 $stack_y true
    rect metal6 -0.82 $stack_y 0.82 $cap_y
    tower 0 [expr {($gnd_bottom + $gnd_top) / 2}] 1.0 3 5

    # divider under the termination, vcc fed down the left on Metal4
    set up_end -4.9
    set down_end -3.5
    rppd rcu $divider_up $up_end $divider_y clockwise
    rppd rcd $divider_down [expr {$down_end + [dict get $divider_down l] + 0.56}] $divider_y clockwise
    lassign [pin rcu R2] feed_x -
    lassign [pin rcd R1] ground_x -
    rect metal2 [expr {$up_end - 0.185}] [expr {$divider_y - 0.43}] [expr {$down_end + 0.185}] [expr {$stack_y - 0.45}]
    rect metal2 [expr {$up_end - 0.185}] [expr {$stack_y - 0.45}] 0.45 [expr {$stack_y + 0.45}]
    tower $feed_x $divider_y 0.45 2 4
    tower $feed_x [expr {$rail_top - 0.7}] 0.45 2 4
    rect metal4 [expr {$feed_x - 0.5}] $divider_y [expr {$feed_x + 0.5}] [expr {$rail_top - 0.7}]
    rect metal1 [expr {$ground_x - 0.145}] [expr {$divider_y - 0.43}] $edge [expr {$divider_y + 0.43}]

    # substrate ties: a ring round the block, and one on the axis between the pair
    # that reaches gnd through the mim's bottom plate
    substrate_tap -$edge [expr {$ring_top - 0.8}] $edge $ring_top
    substrate_tap -$edge $ring_bottom $edge [expr {$ring_bottom + 0.8}]
    substrate_tap -$edge $ring_bottom [expr {-$edge + 0.8}] $ring_top
    substrate_tap [expr {$edge - 0.8}] $ring_bottom $edge $ring_top
    foreach x [list -$edge [expr {$edge - 0.8}]] {
        via1 $x $gnd_bottom [expr {$x + 0.8}] $gnd_top
    }
    substrate_tap -0.5 1.4 0.5 3.8
    tower 0 2.6 0.45 1 5
    rect metal5 -0.45 2.6 0.45 [expr {$cap_y + $centre_cap / 2.0 + 0.6}]
    finish clock_buffer
}

draw_clock_buffer $clock_buffer
quit -noprompt
