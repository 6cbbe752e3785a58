source [file join [file dirname [file normalize [info script]]] shapes.tcl]

# sizes, in um, as in spice/cclk_bank.sp
# per bit: mim side (both mims of the unit), switch width, leaker width (both leakers)
# fixed: mim side of the unswitched part from b to h, or {} for none
set cclk_bank {
    units {{1.25 0.3 0.3} {1.82 0.6 0.6} {2.63 1.2 1.2} {3.76 2.4 2.4}}
    fixed 2.07
    leaker_l 6
    switch_l 0.13
}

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

draw_cclk_bank $cclk_bank
quit -noprompt
