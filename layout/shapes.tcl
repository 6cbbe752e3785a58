set out build/layout
set python $env(PYTHON_EXE)
set here [file dirname [file normalize [info script]]]
file mkdir $out

# npn13G2 cells for every Nx that a block uses, from the kit's PCells
proc kit_npn {cell counts} {
    global out python here
    set path $out/npn13G2_$cell.gds
    exec $python $here/kit_cells.py npn $path {*}[lsort -unique -integer $counts]
    gds readonly true
    gds read $path
}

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

# metal1 over a whole base or collector strip, which Magic leaves open under a partial overlap
proc base_strip {x y nx {margin 0}} {
    global npn_base
    set span [expr {[npn_span $nx] + $margin}]
    rect metal1 [expr {$x - $span}] [expr {$y + [lindex $npn_base 0]}] \
        [expr {$x + $span}] [expr {$y + [lindex $npn_base 1]}]
}

proc collector_strip {x y nx {top ""}} {
    set span [npn_span $nx]
    lassign [npn_collector $nx] c1 c2
    if {$top eq ""} { set top [expr {$y + $c2}] }
    rect metal1 [expr {$x - $span}] [expr {$y + $c1}] [expr {$x + $span}] $top
}

# one sd column of a MOS onto the metal above it, as wide as the column
proc column_via {cut lower upper x y1 y2} {
    rect $lower [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect $upper [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect $cut [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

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
