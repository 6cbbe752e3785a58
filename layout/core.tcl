# sizes, in um, as in spice/BLOCK.sp
set follower_inverter {
    pair_nx 2
    tail_nx 4
    degeneration {w 3 l 0.5}
    peaking 5
    tail_res {w 2 l 1.19}
    load_res {w 4 l 0.80}
}

# per bit: mim side (both mims of the unit), switch width, leaker width (both leakers)
# fixed: mim side of the unswitched part from b to h, or {} for none
set cclk_bank {
    units {{1.25 0.3 0.3} {1.82 0.6 0.6} {2.63 1.2 1.2} {3.76 2.4 2.4}}
    fixed 1.68
    leaker_l 6
    switch_l 0.13
}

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
}

set out build/layout
set python $env(PYTHON_EXE)
set here [file dirname [file normalize [info script]]]

# npn13G2 cells for every Nx used below
file mkdir $out
exec $python $here/kit_cells.py npn $out/npn13G2.gds {*}[lsort -unique -integer [list \
    [dict get $follower_inverter pair_nx] [dict get $follower_inverter tail_nx] \
    [dict get $sef hold_nx] [dict get $sef switch_nx] [dict get $sef cascode_nx]]]
gds readonly true
gds read $out/npn13G2.gds

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box [min $x1 $x2]um [min $y1 $y2]um [max $x1 $x2]um [max $y1 $y2]um
    paint $layer
}

# a via array with 0.06 um of both metals around it, for the endcap rules
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $cut [expr {[min $x1 $x2] + 0.06}] [expr {[min $y1 $y2] + 0.06}] \
        [expr {[max $x1 $x2] - 0.06}] [expr {[max $y1 $y2] - 0.06}]
}

proc via1 {x1 y1 x2 y2} { via via1 metal1 metal2 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { via via2 metal2 metal3 $x1 $y1 $x2 $y2 }

# one cut on a small pad, for device pins
proc via_at {cut lower upper x y} {
    rect $lower [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect $upper [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked vias from metal2 up to metal5, or to TopMetal1 with top true
proc stack {x y {top false}} {
    foreach metal {metal2 metal3 metal4 metal5} {
        rect $metal [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }
    if {$top} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
    foreach cut {via2 via3 via4} {
        rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# metal1 to metal5 pads with a via array between each pair
proc tower {x y half {from 1} {to 5}} {
    set x1 [expr {$x - $half}]
    set y1 [expr {$y - $half}]
    set x2 [expr {$x + $half}]
    set y2 [expr {$y + $half}]
    for {set level $from} {$level < $to} {incr level} {
        via via$level metal$level metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    }
}

proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc pin {inst label} {
    box 0 0 0 0
    findlabel $inst/$label
    lrange [box values] 0 1
}

proc move_to {inst label x y} {
    lassign [pin $inst $label] px py
    select cell $inst
    set dx [expr {round(($x - $px) * 200) / 200.0}]
    set dy [expr {round(($y - $py) * 200) / 200.0}]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
    select clear
}

# place a cell or a generated device so that its label lands on x y
proc place {inst cell label x y {turn ""}} {
    box 0 0 0 0
    if {[string match sg13g2::* $cell]} {
        magic::gencell $cell $inst {*}[lindex $turn 1]
        set turn [lindex $turn 0]
    } else {
        getcell $cell
        identify $inst
    }
    select cell $inst
    foreach step $turn { $step }
    select clear
    move_to $inst $label $x $y
}

proc npn {inst nx x y {turn ""}} { place $inst npn13G2_x$nx E $x $y $turn }

proc rppd {inst size x y {turn ""}} {
    place $inst sg13g2::rppd R1 $x $y [list $turn [concat $size {bar 0 guard 0}]]
}

# npn13G2 pins from the emitter centre, as the kit's PCell draws them
proc npn_span {nx} { expr {0.925 + ($nx - 1) * 0.925} }
proc npn_collector {nx} { expr {$nx > 1 ? {1.02 1.46} : {1.01 1.25}} }
set npn_base {-1.26 -1.02}
set npn_emitter {-0.785 0.77}

proc mos {inst type size x y {turn ""}} {
    set options {nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    place $inst sg13g2::$type G $x $y [list $turn [concat $size $options]]
}

# cap_surround 0 lets the generator put a Vmim into a MIM under 1.54 um
proc mim {inst side x y} {
    set size [list w $side l $side wmin 1.14 lmin 1.14 cap_surround 0]
    place $inst sg13g2::cap_cmim C1 $x $y [list "" $size]
}

proc label_port {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc substrate_tap {x1 y1 x2 y2} {
    rect ptap $x1 $y1 $x2 $y2
    rect ptapc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc finish {cell} {
    global out python here
    load $cell
    select top cell
    port makeall
    gds write $out/$cell.gds
    puts [exec $python $here/kit_cells.py extblock $out/$cell.gds]
}

# follower_inverter, side a left of x = 0 and side b its mirror image
proc draw_follower_inverter {sizes} {
    global npn_base npn_emitter
    dict with sizes {}
    load follower_inverter -silent
    set pair_x 7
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

# cclk_bank, side p (bn onto hp) left of x = 0 and side n (bp onto hn) its mirror image
proc draw_cclk_bank {sizes} {
    dict with sizes {}
    load cclk_bank -silent
    set pitch 9.5
    set widest 0
    set largest 0
    set leaker_widest 0
    foreach unit $units {
        set largest [max $largest [lindex $unit 0]]
        set widest [max $widest [lindex $unit 1]]
        set leaker_widest [max $leaker_widest [lindex $unit 2]]
    }
    if {$fixed ne {}} { set largest [max $largest $fixed] }
    set reach [expr {$largest / 2.0 + 0.6}]

    # rows from the switch gates up and down
    set gate_y [expr {$widest / 2.0 + 0.4}]
    set gnd_y [expr {$gate_y + 1.3}]
    set vbn_y [expr {$gnd_y + 1.0}]
    # a leaker hangs w + 0.4 below its gate label, and the vbn line and the lower stack
    # sit 1.3 um under it
    set upper_y [expr {$vbn_y + $leaker_widest + 1.7}]
    set upper_stack [expr {$upper_y + 1.5}]
    set upper_mim [expr {$upper_stack + 0.2 + $reach}]
    set b_y [expr {$upper_stack + 0.2 + 2 * $reach + 1.5}]
    set trim_y [expr {$gate_y - $widest - 1.4}]
    set lower_y [expr {$trim_y - 3 * 0.7 - 1.2}]
    set lower_stack [expr {$lower_y - $leaker_widest - 1.7}]
    set lower_mim [expr {$lower_stack - 0.45 - 0.4 - $reach}]
    set h_y [expr {$lower_stack - 0.85 - 2 * $reach - 1.0}]
    set count [expr {[llength $units] + ($fixed ne {})}]
    set edge [expr {$count * $pitch + 1.0}]

    foreach side {p n} s {-1 1} b {bn bp} h {hp hn} {
        set turn [expr {$s < 0 ? "sideways" : ""}]
        set back [expr {$s < 0 ? "" : "sideways"}]
        set bit 0
        foreach unit $units {
            lassign $unit side_um switch_w leaker_w
            set leaker [list w $leaker_w l $leaker_l]
            set xc [expr {$s * ($bit + 0.5) * $pitch}]
            set name $side$bit

            # mim, switch, mim with a leaker on each midpoint
            mim ca$name $side_um $xc $upper_mim
            mim cb$name $side_um $xc $lower_mim
            mos sw$name sg13_lv_nmos [list w $switch_w l $switch_l] $xc $gate_y $turn
            mos la$name sg13_hv_nmos $leaker $xc $upper_y $turn
            mos lb$name sg13_hv_nmos $leaker [expr {$xc + $s * 0.8}] $lower_y $back

            # upper midpoint
            midpoint sw$name D la$name $xc $upper_stack false
            rect metal5 [expr {$xc - 0.45}] $upper_stack [expr {$xc + 0.45}] $upper_mim

            # lower midpoint
            midpoint sw$name S lb$name $xc $lower_stack true
            rect metal6 [expr {$xc - 0.82}] $lower_mim [expr {$xc + 0.82}] $lower_stack

            # leaker sources to gnd
            foreach device [list la$name lb$name] {
                lassign [pin $device S] lx ly
                rect metal1 [expr {$lx - 0.13}] $ly [expr {$lx + 0.13}] [expr {$ly - 0.35}]
                via_at via1 metal1 metal2 $lx [expr {$ly - 0.35}]
                rect metal2 [expr {$lx - 0.15}] [expr {$ly - 0.35}] [expr {$lx + 0.15}] $gnd_y
                via_at via1 metal1 metal2 $lx $gnd_y
                via_at via2 metal2 metal3 $lx $gnd_y
            }

            # leaker gates to vbn
            foreach device [list la$name lb$name] {
                lassign [pin $device G] gx gy
                via_at via1 metal1 metal2 $gx [expr {$gy + 0.1}]
                rect metal2 [expr {$gx - 0.15}] [expr {$gy + 0.1}] [expr {$gx + 0.15}] $vbn_y
                via_at via2 metal2 metal3 $gx $vbn_y
            }

            # switch gate to its trim line
            lassign [pin sw$name G] gx gy
            set ty [expr {$trim_y - 0.7 * $bit}]
            via_at via1 metal1 metal2 $gx [expr {$gy + 0.1}]
            rect metal2 [expr {$gx - 0.15}] [expr {$gy + 0.1}] [expr {$gx + 0.15}] $ty
            via_at via2 metal2 metal3 $gx $ty

            # plates to the b and h lines
            rect metal6 [expr {$xc - 0.82}] $upper_mim [expr {$xc + 0.82}] $b_y
            rect metal5 [expr {$xc - 0.45}] $lower_mim [expr {$xc + 0.45}] $h_y
            incr bit
        }

        # unswitched part, b straight onto h
        if {$fixed ne {}} {
            set xc [expr {$s * ($bit + 0.5) * $pitch}]
            mim cf$side $fixed $xc $lower_mim
            rect metal6 [expr {$xc - 0.82}] $lower_mim [expr {$xc + 0.82}] $b_y
            rect metal5 [expr {$xc - 0.45}] $lower_mim [expr {$xc + 0.45}] $h_y
        }

        # b and h lines of this side
        set inner [expr {$s * 1.0}]
        set outer [expr {$s * $edge}]
        rect metal6 $inner $b_y $outer [expr {$b_y + 2.0}]
        label_port $b metal6 [expr {$s * ($edge - 1.0)}] [expr {$b_y + 1.0}]
        rect metal5 $inner [expr {$h_y - 1.0}] $outer $h_y
        label_port $h metal5 [expr {$s * ($edge - 1.0)}] [expr {$h_y - 0.5}]
    }

    # trim, vbn and gnd lines across both sides, substrate tap under gnd
    for {set bit 0} {$bit < [llength $units]} {incr bit} {
        set ty [expr {$trim_y - 0.7 * $bit}]
        rect metal3 -$edge [expr {$ty - 0.2}] $edge [expr {$ty + 0.2}]
        label_port trim$bit metal3 [expr {-$edge + 0.5}] $ty
    }
    rect metal3 -$edge [expr {$vbn_y - 0.25}] $edge [expr {$vbn_y + 0.25}]
    label_port vbn metal3 [expr {-$edge + 0.5}] $vbn_y
    rect metal3 -$edge [expr {$gnd_y - 0.3}] $edge [expr {$gnd_y + 0.3}]
    substrate_tap -$edge [expr {$gnd_y - 0.3}] $edge [expr {$gnd_y + 0.3}]
    label_port gnd metal3 [expr {-$edge + 0.5}] $gnd_y
    finish cclk_bank
}

# sef, side p left of x = 0 and side n its mirror image
# rows from the top: cascode base cap, hold caps over their damping resistors, vcc,
# hold followers beside the track devices, cascodes beside the hold devices, tails
# switch end to its leaker's drain, then up to the via stack under the unit's mim
proc midpoint {switch label leaker xc level top} {
    lassign [pin $switch $label] sx sy
    lassign [pin $leaker D] lx ly
    rect metal1 $sx [expr {$sy - 0.1}] $lx [expr {$sy + 0.1}]
    via_at via1 metal1 metal2 $lx $sy
    rect metal1 [expr {$lx - 0.13}] $ly [expr {$lx + 0.13}] [expr {$ly - 0.35}]
    via_at via1 metal1 metal2 $lx [expr {$ly - 0.35}]
    rect metal2 [expr {$lx - 0.15}] $sy [expr {$lx + 0.15}] $level
    rect metal2 $lx [expr {$level - 0.15}] $xc [expr {$level + 0.15}]
    stack $xc $level $top
}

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
    set tie_x 27.4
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
        # on 3 um of Metal1 and Metal2
        set top [expr {$row_a + [lindex $npn_base 1]}]
        set bottom [expr {$row_b + $c1}]
        rect metal1 [expr {$x1 - 1.5}] $bottom [expr {$x1 + 1.5}] $top
        rect metal2 [expr {$x1 - 1.5}] $bottom [expr {$x1 + 1.5}] $top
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
        set rs_x [expr {$s * 31.5}]
        rect metal2 [expr {$jog - $s * 0.75}] $yc1 [expr {$rs_x + $s * 0.5}] -4.0

        # standing resistor down to the middle gnd strap of the tail
        set rs_bottom $middle
        set rs_top [expr {$rs_bottom + [dict get $standing l] + 0.56}]
        if {$rs_top < $yc1 || $rs_top > -4.2} { error "standing resistor top at $rs_top" }
        rppd rs$side $standing $rs_x $rs_top
        rect metal2 $rs_x [expr {$rs_bottom - 0.2}] [expr {$s * 29}] [expr {$rs_bottom + 0.2}]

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
        place m$side sg13g2::sg13_lv_nmos G0 [expr {$s * 2.19}] $gate_y \
            [list [expr {$s > 0 ? "" : "sideways"}] \
            [list w $w l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]]
        rect metal1 0 [expr {$gate_y - 0.08}] [expr {$s * (1.5 + $nf * $finger - 0.21)}] [expr {$gate_y + 0.08}]

        # Metal2 straps across the fingers, e on the odd columns and gnd on the even ones
        # the outer columns are gnd as the model's ad and as assume for an even ng
        # 8 mA peak over four e straps of 1.2 um, and no Metal1 column carries over 0.2 mA
        set last_drain [expr {$s * (1.5 + ($nf - 1) * $finger + 0.16)}]
        for {set strap -3} {$strap <= 3} {incr strap} {
            set sy [expr {$middle + $strap * $strap_pitch}]
            set drain [expr {$strap % 2 != 0}]
            for {set k $drain} {$k <= $nf} {incr k 2} {
                set fx [expr {$s * (1.5 + $k * $finger)}]
                via1 [expr {$fx - 0.16}] [expr {$sy - 0.6}] [expr {$fx + 0.16}] [expr {$sy + 0.6}]
            }
            if {$drain} {
                rect metal2 [expr {$s * 1.34}] [expr {$sy - 0.6}] $last_drain [expr {$sy + 0.6}]
                via2 [expr {$x2 - 2}] [expr {$sy - 0.6}] [expr {$x2 + 2}] [expr {$sy + 0.6}]
                continue
            }
            set reach [expr {$s * ($strap == 0 ? 29 : $tie_x + 0.8)}]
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

    # vgn at the axis
    via_at via1 metal1 metal2 0 $gate_y
    rect metal2 -0.2 [expr {$gate_y - 0.4}] 0.2 [expr {$gate_y + 0.4}]
    label_port vgn metal2 0 $gate_y

    # substrate ties at the axis and outside each tail keep every finger within 14 um of one
    set tie_top [expr {$gate_y - 1.0}]
    set tie_bottom [expr {$rail_y - 1.0}]
    substrate_tap -0.4 $tie_bottom 0.4 $tie_top
    substrate_tap [expr {-$tie_x - 0.8}] $tie_bottom -$tie_x $tie_top
    substrate_tap $tie_x $tie_bottom [expr {$tie_x + 0.8}] $tie_top
    foreach strap {-2 0 2} {
        set sy [expr {$middle + $strap * $strap_pitch}]
        via1 -0.4 [expr {$sy - 0.6}] 0.4 [expr {$sy + 0.6}]
    }

    # gnd rail and substrate tap under the tails
    rect metal3 -$edge [expr {$rail_y - 2.0}] $edge $rail_y
    substrate_tap -29 [expr {$rail_y - 1.6}] 29 [expr {$rail_y - 0.4}]
    via1 -29 [expr {$rail_y - 1.6}] 29 [expr {$rail_y - 0.4}]
    via2 -29 [expr {$rail_y - 1.6}] 29 [expr {$rail_y - 0.4}]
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

draw_follower_inverter $follower_inverter
draw_cclk_bank $cclk_bank
draw_sef $sef
quit -noprompt
