# device sizes
set tail_w 10
set tail_l 1
set tail_nf 12
set pair_w 10
set pair_l 0.3
set pair_nf 6
set load_w 1.41
set load_l 7.6
set load_units 13
set load_tap 5
set switch_w 3
set switch_l 0.5

# pitches and offsets below follow the kit generators' own geometry
set tail_pitch [expr {$tail_l + 0.29}]
set pair_pitch [expr {$pair_l + 0.29}]
set switch_pitch [expr {$switch_l + 0.29}]
set load_pitch [expr {$load_w + 0.48}]

drc off
snap internal
load narzcd_preamp
box values 0 0 0 0

# drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc strap {layer x1 x2 y} {
    rect $layer $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# floorplan, loads at the origin
set load_half [expr {$load_l / 2.0 + 2.855}]
set pair_half [expr {$pair_w / 2.0 + 1.095}]
set tail_half [expr {$tail_w / 2.0 + 1.095}]
set pair_y [expr {$load_half + 2.0 + $pair_half}]
set tail_y [expr {$pair_y + $pair_half + 1.5 + $tail_half}]
set switch_y [expr {-$load_half - 3.35 - $switch_w / 2.0}]

# placement
# Guard rings carry metal on two opposite sides at most, because the
# generator's corner contacts break the mcon and metal1 rules where two metal
# sides meet.
set fingers [expr {2 * $pair_nf + 2}]
place XMT sky130_fd_pr__pfet_01v8 0 $tail_y w $tail_w l $tail_l nf $tail_nf \
    guard 1 viagl 100 viagr 100
place XPAIR sky130_fd_pr__pfet_01v8 0 $pair_y w $pair_w l $pair_l nf $fingers \
    guard 1 viagl 100 viagr 100
place XLOAD sky130_fd_pr__res_high_po_1p41 0 0 w $load_w l $load_l \
    nx [expr {2 * $load_units + 2}] guard 1 viagb 100
place XSW sky130_fd_pr__nfet_01v8 0 $switch_y w $switch_w l $switch_l nf 2 \
    botc 0 guard 1 viagb 100

# tail, sources on the even strips
set ring [expr {$tail_nf / 2.0 * $tail_pitch + 0.57}]
set gate_y [expr {$tail_y + $tail_w / 2.0 + 0.32}]
set edge [expr {($tail_nf / 2.0 - 0.5) * $tail_pitch + $tail_l / 2.0 - 0.02}]
set vdd_y [expr {$tail_y + 1.5}]
set tail_cs_y [expr {$tail_y - 1.5}]
rect metal1 -$edge [expr {$gate_y - 0.115}] $edge [expr {$gate_y + 0.115}]
strap metal2 -$ring $ring $vdd_y
strap metal2 -$ring $ring $tail_cs_y
via1 -$ring $vdd_y
via1 $ring $vdd_y
for {set j 0} {$j <= $tail_nf} {incr j} {
    set x [expr {($j - $tail_nf / 2.0) * $tail_pitch}]
    if {$j % 2 == 0} {via1 $x $vdd_y} else {via1 $x $tail_cs_y}
}
pin VDD metal2 0 $vdd_y
pin PB1 metal1 0 $gate_y

# input pair
# Units of two fingers around one drain go in the order ABBA (A is XM1), with
# a dummy finger at each end. The wiring is the same after a half turn, OM
# for OP and INP for INM.
set ring [expr {$fingers / 2.0 * $pair_pitch + 0.57}]
set gate_y [expr {$pair_w / 2.0 + 0.32}]
set cs_offset [expr {0.3 * $pair_w}]
set om_y [expr {$pair_y + 0.4}]
set op_y [expr {$pair_y - 0.4}]
set om_x [expr {($load_units - 0.5) * $load_pitch}]
set op_x [expr {-$om_x}]
set end [expr {$fingers / 2.0 * $pair_pitch}]
foreach side {1 -1} {
    set y [expr {$pair_y + $side * $cs_offset}]
    strap metal2 -$ring $ring $y
    foreach x [list -$ring -$end $end $ring] {via1 $x $y}
}

for {set k 0} {$k < $fingers} {incr k} {
    set x [expr {($k + 0.5 - $fingers / 2.0) * $pair_pitch}]
    foreach side {1 -1} {
        set y [expr {$pair_y + $side * $gate_y}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

foreach side {1 -1} {
    set dummy [expr {$side * ($end - $pair_pitch / 2.0)}]
    foreach top {1 -1} {
        set y [expr {$pair_y + $top * $gate_y}]
        rect locali [expr {$side * $ring}] [expr {$y - 0.085}] $dummy [expr {$y + 0.085}]
    }
}

set inp {}
set inm {}
for {set unit 0} {$unit < $pair_nf} {incr unit} {
    set drain [expr {(2 * $unit + 2) * $pair_pitch - $end}]
    foreach side {1 -1} {
        foreach x [list [expr {$drain - $pair_pitch}] [expr {$drain + $pair_pitch}]] {
            via1 $x [expr {$pair_y + $side * $cs_offset}]
        }
    }
    set gates [list [expr {$drain - $pair_pitch / 2.0}] [expr {$drain + $pair_pitch / 2.0}]]
    if {$unit % 4 == 0 || $unit % 4 == 3} {
        via1 $drain $om_y
        foreach x $gates {via1 $x [expr {$pair_y + $gate_y}]}
        lappend inp {*}$gates
    } else {
        via1 $drain $op_y
        foreach x $gates {via1 $x [expr {$pair_y - $gate_y}]}
        lappend inm {*}$gates
    }
}
set inp [lsort -real $inp]
set inm [lsort -real $inm]
strap metal2 [lindex $inp 0] [lindex $inp end] [expr {$pair_y + $gate_y}]
strap metal2 [lindex $inm 0] [lindex $inm end] [expr {$pair_y - $gate_y}]
set first [expr {$pair_pitch * 2 - $end}]
strap metal2 $first $om_x $om_y
strap metal2 [expr {-$first}] $op_x $op_y
pin INP metal2 [lindex $inp 0] [expr {$pair_y + $gate_y}]
pin INM metal2 [lindex $inm end] [expr {$pair_y - $gate_y}]

# tail to pair
set pair_cs_y [expr {$pair_y + $cs_offset}]
rect metal3 -0.2 $pair_cs_y 0.2 $tail_cs_y
via2 0 $pair_cs_y
via2 0 $tail_cs_y

# loads
# Units go in the order PMMP with a dummy at each end. The P chain starts
# from the left and the M chain from the right, each joining alternate ends.
set count [expr {2 * $load_units}]
set head_y [expr {$load_l / 2.0 + 1.0}]
set head_half [expr {$load_w / 2.0 - 0.05}]
set ring_y [expr {$load_l / 2.0 + 2.645}]
proc unit_x {position} {
    global load_pitch load_units
    return [expr {($position + 0.5 - $load_units) * $load_pitch}]
}
set chain_p {}
set chain_m {}
for {set position 0} {$position < $count} {incr position} {
    if {$position % 4 == 0 || $position % 4 == 3} {
        lappend chain_p $position
        lappend chain_m [expr {$count - 1 - $position}]
    }
}

foreach chain [list $chain_p $chain_m] track {0.55 1.45} {
    for {set k 0} {$k < $load_units - 1} {incr k} {
        set a [unit_x [lindex $chain $k]]
        set b [unit_x [lindex $chain [expr {$k + 1}]]]
        if {$k % 2 == 1} {
            rect metal1 $a [expr {$head_y - 0.4}] $b [expr {$head_y + 0.4}]
        } else {
            set y [expr {-$load_l / 2.0 - $track}]
            via1 $a $y
            via1 $b $y
            strap metal2 $a $b $y
        }
    }
    set x [unit_x [lindex $chain end]]
    rect metal1 [expr {$x - $head_half}] -$ring_y [expr {$x + $head_half}] -$head_y
}

foreach position [list -1 $count] {
    set x [unit_x $position]
    rect metal1 [expr {$x - $head_half}] -$ring_y [expr {$x + $head_half}] $ring_y
}

foreach x [list $op_x $om_x] y [list $op_y $om_y] name {OP OM} {
    via1 $x $head_y
    rect metal2 [expr {$x - 0.2}] $head_y [expr {$x + 0.2}] $y
    pin $name metal2 $x [expr {$head_y + 1.0}]
}
pin VSS metal1 0 -$ring_y

# load switches, XSP on the left strip and XSM on the right
set diff_y [expr {$switch_y - 0.155}]
set gate_y [expr {$diff_y + $switch_w / 2.0 + 0.275}]
set edge [expr {$switch_pitch / 2.0 + $switch_l / 2.0 - 0.02}]
set bottom [expr {$diff_y - $switch_w / 2.0 - 0.475}]
set ring [expr {$switch_pitch + 0.57}]
rect metal1 -$edge [expr {$gate_y - 0.115}] $edge [expr {$gate_y + 0.115}]
rect metal1 -0.115 $bottom 0.115 [expr {$diff_y - $switch_w / 2.0}]
foreach side {-1 1} {
    rect metal1 [expr {$side * $ring - 0.15}] $bottom [expr {$side * $ring + 0.15}] -$ring_y
}
pin FAST metal1 0 $gate_y

# taps down to the switches, clear of the other side's jumpers
set track_y [expr {$switch_y + $switch_w / 2.0 + 1.3}]
set tap [expr {$load_tap - 1}]
foreach chain [list $chain_p $chain_m] side {-1 1} track {0.55 1.45} {
    set x [unit_x [expr {[lindex $chain $tap] - 1.5 * $side}]]
    set drain [expr {$side * $switch_pitch}]
    set y [expr {$diff_y + $switch_w / 2.0 - 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {-$load_l / 2.0 - $track}] [expr {$x + 0.2}] $track_y
    strap metal2 $x $drain $track_y
    rect metal2 [expr {$drain - 0.2}] $y [expr {$drain + 0.2}] $track_y
    via1 $drain $y
}

file mkdir build/layout
gds write build/layout/narzcd_preamp.gds
quit -noprompt
