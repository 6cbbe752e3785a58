# sizes, in um, as in spice/BLOCK.sp
set follower_inverter {
    pair_nx 2
    tail_nx 4
    degeneration {w 2 l 0.60}
    tail_res {w 2 l 1.19}
    load_res {w 4 l 1.04}
}

# per bit: mim side in um (both mims of the unit), switch width in um
# fixed: mim side of the unswitched part from b to h, or {} for none
set cclk_bank {
    units {{1.15 0.3} {1.63 0.6} {2.3 1.2} {3.25 2.4}}
    fixed {}
    leaker {w 0.3 l 6}
    switch_l 0.13
}

set out build/layout
set python $env(PYTHON_EXE)
set here [file dirname [file normalize [info script]]]

# npn13G2 cells for every Nx used below
file mkdir $out
exec $python $here/kit_cells.py npn $out/npn13G2.gds \
    [dict get $follower_inverter pair_nx] [dict get $follower_inverter tail_nx]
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
    foreach unit $units {
        set widest [max $widest [lindex $unit 1]]
        set largest [max $largest [lindex $unit 0]]
    }
    if {$fixed ne {}} { set largest [max $largest $fixed] }
    set reach [expr {$largest / 2.0 + 0.6}]

    # rows from the switch gates up and down
    set gate_y [expr {$widest / 2.0 + 0.4}]
    set gnd_y [expr {$gate_y + 1.3}]
    set vbn_y [expr {$gnd_y + 1.0}]
    set upper_y [expr {$vbn_y + 2.0}]
    set upper_stack [expr {$upper_y + 1.5}]
    set upper_mim [expr {$upper_stack + 0.2 + $reach}]
    set b_y [expr {$upper_stack + 0.2 + 2 * $reach + 1.5}]
    set trim_y [expr {$gate_y - $widest - 1.4}]
    set lower_y [expr {$trim_y - 3 * 0.7 - 1.2}]
    set lower_stack [expr {$lower_y - 2.0}]
    set lower_mim [expr {$lower_stack - 0.45 - 0.4 - $reach}]
    set h_y [expr {$lower_stack - 0.85 - 2 * $reach - 1.0}]
    set count [expr {[llength $units] + ($fixed ne {})}]
    set edge [expr {$count * $pitch + 1.0}]

    foreach side {p n} s {-1 1} b {bn bp} h {hp hn} {
        set turn [expr {$s < 0 ? "sideways" : ""}]
        set back [expr {$s < 0 ? "" : "sideways"}]
        set bit 0
        foreach unit $units {
            lassign $unit side_um switch_w
            set xc [expr {$s * ($bit + 0.5) * $pitch}]
            set name $side$bit

            # mim, switch, mim with a leaker on each midpoint
            mim ca$name $side_um $xc $upper_mim
            mim cb$name $side_um $xc $lower_mim
            mos sw$name sg13_lv_nmos [list w $switch_w l $switch_l] $xc $gate_y $turn
            mos la$name sg13_hv_nmos $leaker $xc $upper_y $turn
            mos lb$name sg13_hv_nmos $leaker [expr {$xc + $s * 0.8}] $lower_y $back

            # upper midpoint
            lassign [pin sw$name D] dx dy
            lassign [pin la$name D] ax ay
            rect metal1 $dx [expr {$dy - 0.1}] $ax [expr {$dy + 0.1}]
            via_at via1 metal1 metal2 $ax $dy
            rect metal1 [expr {$ax - 0.13}] $ay [expr {$ax + 0.13}] [expr {$ay - 0.35}]
            via_at via1 metal1 metal2 $ax [expr {$ay - 0.35}]
            rect metal2 [expr {$ax - 0.15}] $dy [expr {$ax + 0.15}] $upper_stack
            rect metal2 $ax [expr {$upper_stack - 0.15}] $xc [expr {$upper_stack + 0.15}]
            stack $xc $upper_stack
            rect metal5 [expr {$xc - 0.45}] $upper_stack [expr {$xc + 0.45}] $upper_mim

            # lower midpoint
            lassign [pin sw$name S] sx sy
            lassign [pin lb$name D] bx by
            rect metal1 $sx [expr {$sy - 0.1}] $bx [expr {$sy + 0.1}]
            via_at via1 metal1 metal2 $bx $sy
            rect metal1 [expr {$bx - 0.13}] $by [expr {$bx + 0.13}] [expr {$by - 0.35}]
            via_at via1 metal1 metal2 $bx [expr {$by - 0.35}]
            rect metal2 [expr {$bx - 0.15}] $sy [expr {$bx + 0.15}] $lower_stack
            rect metal2 $bx [expr {$lower_stack - 0.15}] $xc [expr {$lower_stack + 0.15}]
            stack $xc $lower_stack true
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

draw_follower_inverter $follower_inverter
draw_cclk_bank $cclk_bank
quit -noprompt
