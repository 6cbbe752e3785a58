source [file join [file dirname [file normalize [info script]]] shapes.tcl]

gds readonly true
foreach block {tia follower_inverter cclk_bank sef driver clock_buffer mirror_bank} {
    gds read $out/$block.gds
}

# a block by its own origin; turns as Magic's getcell names them
proc put {inst cell turn x y} {
    box 0 0 0 0
    set made [getcell $cell $turn child 0 0 parent ${x}um ${y}um]
    select cell $made
    identify $inst
    select clear
}

# pads and cuts from metal<from> up to metal<to>; TopVia2 needs 2 um of both top metals
proc riser {x y from to {half 0.45}} {
    set wide [max [expr {$half + 0.32}] 1.0]
    set drawn {}
    for {set level $from} {$level <= $to} {incr level} {
        set h [expr {$level >= 6 ? $wide : $half}]
        rect metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        lappend drawn [list metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
    for {set level $from} {$level < $to} {incr level} {
        set h [expr {$level == 6 ? $wide : ($level == 5 ? $half : $half - 0.06)}]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return $drawn
}

# supply metal, logged for the drop computation (aegsampler/drops.py)
set straps [open $out/aegsampler.straps w]
puts $straps "# supply network of the aegsampler core in um, written by layout/aegsampler.tcl"

proc strap {net layer x1 y1 x2 y2} {
    global straps
    rect $layer $x1 $y1 $x2 $y2
    puts $straps "strap $net $layer [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]"
}

proc supply_riser {net x y from to half} {
    global straps
    set pads [riser $x $y $from $to $half]
    foreach pad $pads { puts $straps "strap $net [join $pad]" }
    for {set level $from} {$level < $to} {incr level} {
        set h [expr {$half - 0.06}]
        puts $straps "via $net metal$level metal[expr {$level + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]"
    }
    return [lindex $pads 0]
}

# a block's current leaves the network at the lowest pad of its riser
proc tap {net block x y from to half} {
    global straps
    set pad [supply_riser $net $x $y $from $to $half]
    puts $straps "tap $net $block [join $pad]"
}

# the label covers the whole pin, so that the LEF pin is that rectangle
proc pin_label {name layer x1 y1 x2 y2 {use signal}} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port use $use
}

# the core runs up the page with side p on the left, and is turned a quarter
# clockwise at the end, so the signal runs left to right with p above
load aegsampler -silent
put xtia tia 0 0 0
put xfi follower_inverter h 0 47
put xcclk cclk_bank 180 0 95.2
put xsef sef 0 0 192.4
put xdrv driver 0 0 283.4
put xclk clock_buffer 270 61.4 185.95
put xbias mirror_bank 90h -62 286.2

set left -108
set right 96
set bottom -30
set top 312

# inputs onto the tia's base lines, Metal4 down to the edge
foreach in {inp inn} s {-1 1} {
    set x [expr {$s * 22}]
    riser $x -1.1 2 4
    rect metal4 [expr {$x - 0.45}] $bottom [expr {$x + 0.45}] -1.1
    pin_label $in metal4 [expr {$x - 0.45}] $bottom [expr {$x + 0.45}] [expr {$bottom + 2}]
}

# tia outputs up Metal3 over its vcc rail into the inverter's inputs; fa and fb join them
foreach s {-1 1} {
    set x [expr {$s * 7.5}]
    riser $x 4.3 2 3
    rect metal3 [expr {$x - 0.45}] 4.3 [expr {$x + 0.45}] 22.15
    riser $x 22.15 1 3
    rect metal1 [expr {$x - 0.45}] 22.15 [expr {$x + 0.45}] 23.4
    riser [expr {$s * 20}] 1.7 2 3
    riser [expr {$s * 10}] 1.7 2 3
    rect metal3 [expr {$s * 20}] 1.25 [expr {$s * 10}] 2.15
}

# b: TopMetal2 from the inverter up over the cclk bank's b plate into the sampler
foreach s {-1 1} {
    set x [expr {$s * 7.5}]
    riser $x 50.4 2 7
    rect metal7 [expr {$x - 1}] 50.4 [expr {$x + 1}] 187
    riser $x 187 2 7
    # onto the plate's bus along its lower edge
    riser $x 78.04 6 7
}

# h: from the sampler up to the driver, and down to the cclk bank's h strips, which
# cross over: p on TopMetal1 at 115.5, n at 119.5, the two the same length
foreach s {-1 1} ycross {115.5 119.5} {
    set x [expr {$s * 18}]
    set xd [expr {$s * 22.8}]
    set xc [expr {-$s * 30}]
    # off the Metal3 strap of h, clear of the switch emitters' Metal2 below it
    riser $x 193.55 3 7
    rect metal7 [expr {$x - 1}] $ycross [expr {$x + 1}] 277
    rect metal7 $x 275 $xd 277
    rect metal7 [expr {$xd - 1}] 275 [expr {$xd + 1}] 282.26
    rect metal1 [expr {$xd - 0.45}] 282.14 [expr {$s * 20.9}] 282.385
    riser $xd 282.26 1 7
    riser $x $ycross 6 7
    rect metal6 $x [expr {$ycross - 1}] $xc [expr {$ycross + 1}]
    riser $xc $ycross 5 6
    rect metal5 [expr {$xc - 0.45}] 111.5 [expr {$xc + 0.45}] $ycross
}

# clock pair: out of the buffer on TopMetal1, down beside the sampler, then side by side
# into its Metal5 lines with grounded TopMetal1 on both sides and between
foreach net {ckt ckh} ybuf {206.45 165.45} ysef {189.7 182.2} {
    riser 50 $ybuf 3 6
    rect metal6 44 [expr {$ybuf - 1}] 50 [expr {$ybuf + 1}]
    rect metal6 44 [expr {min($ybuf, $ysef) - 1}] 46 [expr {max($ybuf, $ysef) + 1}]
    rect metal6 29 [expr {$ysef - 1}] 46 [expr {$ysef + 1}]
    rect metal5 24.5 [expr {$ysef - 0.45}] 30 [expr {$ysef + 0.45}]
    riser 29.5 $ysef 5 6
}
foreach y {178.4 185.95 193.5} {
    rect metal6 26 [expr {$y - 0.82}] 42 [expr {$y + 0.82}]
    riser 35 $y 5 6
}

# bias: Metal4 down and up the channel beside the mirror bank, Metal3 across
foreach net {vbp vbn igt igd ihc} x {-57 -55 -53 -53 -55} {
    lassign [pin xbias $net] px py
    rect metal3 $px [expr {$py - 0.45}] $x [expr {$py + 0.45}]
    riser $x $py 3 4
}
proc channel {x y1 y2} {
    rect metal4 [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
    riser $x $y2 3 4
}
proc feed {x1 x2 y} { rect metal3 $x1 [expr {$y - 0.45}] $x2 [expr {$y + 0.45}] }

# vbp to the tia and inverter tails
channel -57 152 -12.3
riser -57 30 3 4
feed -57 -18 30
riser -18.5 30 2 3
feed -57 -11 -12.3
riser -11.5 -12.3 2 3

# vbn to the cclk bank, through its own line to the clock buffer
channel -55 158.9 91.3
feed -55 -48 91.3
feed 48 69 91.3
riser 69 91.3 3 4
rect metal4 68.55 91.3 69.45 157.5
riser 69 157.5 3 4
rect metal3 67.1 157.05 69.45 157.95
rect metal3 67.1 157.05 67.7 160.5

# igt under the crossing h lines to the sampler's gate line, up the axis on TopMetal2
channel -53 200.2 124
feed -53 0 124
riser 0 124 3 7
rect metal7 -1 124 1 171
riser 0 170 6 7

# igd and the hold-cascode base line between the sampler and the driver
channel -53 211.2 251
feed -53 0 251
riser 0 251 3 6
rect metal6 -1 251 1 256
channel -55 220.2 298.9
riser -55 247 3 4
feed -55 -6 247
riser -6 247 3 6
rect metal6 -7 243 -5 248
feed -55 -24 298.9

# Metal5 shields over the bias lines where they pass h and b, on the sampler's gnd frame
rect metal5 -36 123.3 -2 124.7
rect metal5 -36 123.3 -34 127
rect metal5 -26 246.3 -12 251.7
rect metal5 -26 244 -24 251.7

# trim and iref to the top edge
foreach bit {0 1 2 3} {
    lassign [pin xcclk trim$bit] - y
    rect metal3 $left [expr {$y - 0.2}] -48 [expr {$y + 0.2}]
    pin_label trim$bit metal3 $left [expr {$y - 0.2}] [expr {$left + 2}] [expr {$y + 0.2}]
}
lassign [pin xbias iref] x y
pin_label iref metal3 $left [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]

# clock inputs to the bottom edge on Metal4
foreach clk {clkp clkn} y {179 193} {
    riser 65.5 $y 1 4
    rect metal4 65.5 [expr {$y - 0.45}] $right [expr {$y + 0.45}]
    pin_label $clk metal4 [expr {$right - 2}] [expr {$y - 0.45}] $right [expr {$y + 0.45}]
}

# outputs to the right edge on Metal2
foreach output {outp outn} s {1 -1} {
    set x1 [expr {$s * 6.95}]
    set x2 [expr {$s * 18.05}]
    rect metal2 $x1 297 $x2 $top
    pin_label $output metal2 $x1 [expr {$top - 2}] $x2 $top
}

# supply trunks on TopMetal2 along both long edges; each enters at its middle
set middle [expr {($bottom + $top) / 2.0}]
foreach net {vcc gnd vcc gnd} x1 {-97 -78 47 70} x2 {-87 -60 59 84} {
    strap $net metal7 $x1 $bottom $x2 $top
    pin_label $net metal7 $x1 $bottom $x2 $top [expr {$net eq "vcc" ? "power" : "ground"}]
    puts $straps "pin $net metal7 $x1 [expr {$middle - 10}] $x2 [expr {$middle + 10}]"
}

# blocks onto the trunks: vcc stubs cross the gnd trunk on TopMetal1, and the other way round
foreach y {10.5 61} block {tia follower_inverter} x {29 30} {
    tap vcc $block -$x $y 2 6 1.5
    strap vcc metal6 -$x [expr {$y - 2}] -92 [expr {$y + 2}]
    supply_riser vcc -92 $y 6 7 1.5
    tap vcc $block $x $y 2 7 1.5
    strap vcc metal7 $x [expr {$y - 2}] 53 [expr {$y + 2}]
}
foreach y {-15 26.5} block {tia follower_inverter} x {29 30} {
    tap gnd $block -$x $y 2 7 1.5
    strap gnd metal7 -$x [expr {$y - 2}] -69 [expr {$y + 2}]
    tap gnd $block $x $y 2 6 1.5
    strap gnd metal6 $x [expr {$y - 2}] 77 [expr {$y + 2}]
    supply_riser gnd 77 $y 6 7 1.5
}

# cclk bank gnd line out to the left trunk
strap gnd metal3 -70 92 -48 92.6
tap gnd cclk_bank -70 92.3 3 7 1.0

# sampler vcc on TopMetal1 over its rail, to the right trunk
foreach x {-29 -6 6 29} { tap vcc sef $x 197.5 2 6 1.0 }
strap vcc metal6 -30 196.25 31 199.6
supply_riser vcc 30 198.4 6 7 1.5
strap vcc metal7 30 196.4 53 200.4
# sampler gnd from its Metal5 frame
foreach s {-1 1} {
    tap gnd sef [expr {$s * 35}] 140 5 7 0.9
}
strap gnd metal7 -35 138 -69 142
strap gnd metal6 35 138 77 142
supply_riser gnd 77 140 6 7 1.5

# driver gnd line at both ends
foreach s {-1 1} { tap gnd driver [expr {$s * 22.8}] 268.65 3 7 1.0 }
strap gnd metal7 -22.8 266.65 -69 270.65
strap gnd metal6 22.8 266.65 77 270.65
supply_riser gnd 77 268.65 6 7 1.5

# clock buffer under the right trunks
foreach y {180 192} { tap vcc clock_buffer 51.2 $y 2 7 1.0 }
foreach y {165 205} { tap gnd clock_buffer 79.5 $y 3 7 1.0 }

# mirror bank under the left trunks
foreach y {112 122 140 170 225 270} { tap vcc mirror_bank -91.3 $y 2 7 1.0 }
foreach y {112 122} { tap gnd mirror_bank -60.7 $y 2 7 1.0 }
close $straps

# substrate ties around the signal path, in between the sampler and the clock buffer,
# and around the clock buffer, each tied to gnd where a gnd stub passes over it
foreach {x1 y1 x2 y2} {
    -51.5 -23 -50.5 306   -51.5 -23 51.5 -22   -51.5 305 51.5 306
    50.5 -23 51.5 152   43.2 151 51.5 152   43.2 151 44.2 221
    43.2 220 51.5 221   50.5 220 51.5 306
    45.6 154.4 94.2 155.4   45.6 216.5 94.2 217.5   45.6 154.4 46.6 217.5   93.2 154.4 94.2 217.5
} {
    substrate_tap $x1 $y1 $x2 $y2
}
foreach y {-15 26.5 140 268.65} {
    riser -51 $y 1 7
    riser 51 $y 1 6
}
foreach y {154.9 217} { riser 77 $y 1 7 }

# turn the core a quarter clockwise and put its corner at the origin
select top cell
box ${left}um ${bottom}um ${right}um ${top}um
select area
clockwise 90
select clear
select top cell
lassign [box values] x0 y0
select area
move e [expr {-$x0}]um
move n [expr {-$y0}]um
select clear

select top cell
port makeall
gds write $out/aegsampler.gds
lef write $out/aegsampler.lef -hide
quit -noprompt
