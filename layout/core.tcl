# sizes, in um, as in spice/BLOCK.sp
set follower_inverter {
    pair_nx 2
    tail_nx 4
    degeneration {w 2 l 0.78}
    tail_res {w 2 l 1.49}
    load_res {w 4 l 1.30}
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

proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc pin {inst label} {
    box 0 0 0 0
    findlabel $inst/$label
    lassign [box values] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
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
        rect metal1 [expr {$x - $span}] $c1 [expr {$x + $span}] [expr {$r2y + 0.2}]
        label_port $b metal1 $x 3.0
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
        via1 [expr {$xt - $tspan}] -0.785 [expr {$xt + $tspan}] 0.77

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
    rect metal2 -30 12 30 15
    label_port vcc metal2 0 13.5
    rect metal2 [expr {-$tail_x - 0.5}] -17.5 [expr {$tail_x + 0.5}] -16.5
    label_port vbn metal2 0 -17
    rect metal2 -30 -22 30 -20
    substrate_tap -3 -21.8 3 -20.2
    rect metal1 -6 -21.8 3 -20.2
    via1 -6 -21.8 -4.5 -20.2
    label_port gnd metal2 0 -21
    finish follower_inverter
}

draw_follower_inverter $follower_inverter
quit -noprompt
