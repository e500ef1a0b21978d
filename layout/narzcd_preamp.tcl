# device sizes
set tail_w 10
set tail_l 1
set tail_nf 12
set pair_w 10
set pair_l 0.3
set pair_nf 6
set load_w 1.41
set load_l 8
set load_units 11
set load_tap 5
set switch_w 4
set switch_l 0.5

# the kit generator places fingers 0.29 um apart plus the gate length
set tail_pitch [expr {$tail_l + 0.29}]
set pair_pitch [expr {$pair_l + 0.29}]
set switch_pitch [expr {$switch_l + 0.29}]
set load_pitch [expr {$load_w + 0.48}]

drc off
snap internal
load narzcd_preamp
box values 0 0 0 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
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

# vertical plan
set load_half [expr {$load_l / 2 + 2.855}]
set pair_half [expr {$pair_w / 2 + 1.095}]
set tail_half [expr {$tail_w / 2 + 1.095}]
set pair_y [expr {$load_half + 2.0 + $pair_half}]
set tail_y [expr {$pair_y + $pair_half + 1.5 + $tail_half}]
set switch_y [expr {-$load_half - 2.5 - $switch_w / 2 - 0.85}]

# placement
place XMT sky130_fd_pr__pfet_01v8 0 $tail_y w $tail_w l $tail_l nf $tail_nf \
    guard 1 viagl 100 viagr 100
place XPAIR sky130_fd_pr__pfet_01v8 0 $pair_y w $pair_w l $pair_l \
    nf [expr {2 * $pair_nf + 2}] guard 1 viagl 100 viagr 100
place XLOAD sky130_fd_pr__res_high_po_1p41 0 0 w $load_w l $load_l \
    nx [expr {2 * $load_units + 2}] guard 1 viagb 100
place XSW sky130_fd_pr__nfet_01v8 0 $switch_y w $switch_w l $switch_l nf 2 \
    botc 0 guard 1 viagb 100

# tail: sources on the even strips, drains on the odd ones
set strips [expr {$tail_nf + 1}]
set gate_y [expr {$tail_y + $tail_w / 2 + 0.32}]
set edge [expr {($tail_nf / 2.0 - 0.5) * $tail_pitch + $tail_l / 2 - 0.02}]
rect metal1 -$edge [expr {$gate_y - 0.115}] $edge [expr {$gate_y + 0.115}]
set ring [expr {$tail_nf / 2.0 * $tail_pitch + 0.57}]
set vdd_y [expr {$tail_y + 1.5}]
set cs_y [expr {$tail_y - 1.5}]
rect metal2 -$ring [expr {$vdd_y - 0.16}] $ring [expr {$vdd_y + 0.16}]
rect metal2 -$ring [expr {$cs_y - 0.16}] $ring [expr {$cs_y + 0.16}]
via1 -$ring $vdd_y
via1 $ring $vdd_y
for {set j 0} {$j < $strips} {incr j} {
    set x [expr {($j - $tail_nf / 2.0) * $tail_pitch}]
    if {$j % 2 == 0} {via1 $x $vdd_y} else {via1 $x $cs_y}
}
set tail_cs_y $cs_y

# input pair: units of two fingers around a drain in the order ABBA, a dummy
# finger at each end on CS
set fingers [expr {2 * $pair_nf + 2}]
set ring [expr {$fingers / 2.0 * $pair_pitch + 0.57}]
set om_y [expr {$pair_y + 1.5}]
set op_y [expr {$pair_y - 1.5}]
set cs_y $pair_y
set gate_y [expr {$pair_w / 2 + 0.32}]
set om_x [expr {($load_units - 0.5) * $load_pitch}]
set op_x [expr {-$om_x}]
rect metal2 -$ring [expr {$cs_y - 0.16}] $ring [expr {$cs_y + 0.16}]
via1 -$ring $cs_y
via1 $ring $cs_y
via1 [expr {-$fingers / 2.0 * $pair_pitch}] $cs_y
via1 [expr {$fingers / 2.0 * $pair_pitch}] $cs_y
foreach side {1 -1} {
    set dummy [expr {$side * ($fingers / 2.0 - 0.5) * $pair_pitch}]
    foreach top {1 -1} {
        set y [expr {$pair_y + $top * $gate_y}]
        rect locali [expr {$side * $ring}] [expr {$y - 0.085}] $dummy [expr {$y + 0.085}]
    }
}
for {set k 0} {$k < $fingers} {incr k} {
    set x [expr {($k + 0.5 - $fingers / 2.0) * $pair_pitch}]
    foreach y [list [expr {$pair_y + $gate_y}] [expr {$pair_y - $gate_y}]] {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}
set inp {}
set inm {}
for {set unit 0} {$unit < $pair_nf} {incr unit} {
    set drain [expr {(2 * $unit + 2 - $fingers / 2.0) * $pair_pitch}]
    via1 [expr {$drain - $pair_pitch}] $cs_y
    via1 [expr {$drain + $pair_pitch}] $cs_y
    set gates [list [expr {$drain - $pair_pitch / 2}] [expr {$drain + $pair_pitch / 2}]]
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
rect metal2 [lindex $inp 0] [expr {$pair_y + $gate_y - 0.16}] [lindex $inp end] [expr {$pair_y + $gate_y + 0.16}]
rect metal2 [lindex $inm 0] [expr {$pair_y - $gate_y - 0.16}] [lindex $inm end] [expr {$pair_y - $gate_y + 0.16}]
set first [expr {(2 - $fingers / 2.0) * $pair_pitch}]
rect metal2 $first [expr {$om_y - 0.16}] $om_x [expr {$om_y + 0.16}]
rect metal2 [expr {-$first}] [expr {$op_y - 0.16}] $op_x [expr {$op_y + 0.16}]

# tail to pair
rect metal3 -0.2 $cs_y 0.2 $tail_cs_y
via2 0 $cs_y
via2 0 $tail_cs_y

# loads: units in the order PMMP, P from the left and M from the right,
# the chains joined at alternate ends
set count [expr {2 * $load_units}]
set head_y [expr {$load_l / 2 + 1.0}]
set head_half [expr {$load_w / 2 - 0.05}]
set ring_y [expr {$load_l / 2 + 2.645}]
proc unit_x {position} {
    global load_pitch load_units
    return [expr {($position + 0.5 - $load_units) * $load_pitch}]
}
set chain_p {}
for {set position 0} {$position < $count} {incr position} {
    if {$position % 4 == 0 || $position % 4 == 3} {lappend chain_p $position}
}
set chain_m {}
foreach position $chain_p {lappend chain_m [expr {$count - 1 - $position}]}

foreach chain [list $chain_p $chain_m] track {0.55 1.45} {
    for {set k 0} {$k < $load_units - 1} {incr k} {
        set a [unit_x [lindex $chain $k]]
        set b [unit_x [lindex $chain [expr {$k + 1}]]]
        if {$k % 2 == 1} {
            rect metal1 $a [expr {$head_y - 0.4}] $b [expr {$head_y + 0.4}]
        } else {
            set y [expr {-$load_l / 2 - $track}]
            via1 $a $y
            via1 $b $y
            rect metal2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
        }
    }
    set x [unit_x [lindex $chain end]]
    rect metal1 [expr {$x - $head_half}] -$ring_y [expr {$x + $head_half}] -$head_y
}

# dummy units on VSS at both ends
foreach position [list -1 $count] {
    set x [unit_x $position]
    rect metal1 [expr {$x - $head_half}] -$ring_y [expr {$x + $head_half}] $ring_y
}

# outputs down to the first unit of each chain
foreach x [list $op_x $om_x] y [list $op_y $om_y] {
    via1 $x $head_y
    rect metal2 [expr {$x - 0.2}] $head_y [expr {$x + 0.2}] $y
}

# load switches: XSP drain on the left strip, XSM on the right, source between
set diff_y [expr {$switch_y - 0.155}]
set gate_y [expr {$diff_y + $switch_w / 2 + 0.275}]
set edge [expr {$switch_pitch / 2 + $switch_l / 2 - 0.02}]
rect metal1 -$edge [expr {$gate_y - 0.115}] $edge [expr {$gate_y + 0.115}]
set bottom [expr {$diff_y - $switch_w / 2 - 0.475}]
rect metal1 -0.115 $bottom 0.115 [expr {$diff_y - $switch_w / 2}]
set ring [expr {$switch_pitch + 0.57}]
foreach side {-1 1} {
    rect metal1 [expr {$side * $ring - 0.15}] $bottom [expr {$side * $ring + 0.15}] -$ring_y
}
set track_y [expr {$switch_y + $switch_w / 2 + 1.3}]
set tap_k [expr {$load_tap - 1}]
foreach chain [list $chain_p $chain_m] side {-1 1} track {0.55 1.45} {
    set x [unit_x [expr {[lindex $chain $tap_k] - 1.5 * $side}]]
    set drain [expr {$side * $switch_pitch}]
    set y [expr {$diff_y + $switch_w / 2 - 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {-$load_l / 2 - $track}] [expr {$x + 0.2}] [expr {$track_y - 0.2}]
    rect metal2 $x [expr {$track_y - 0.2}] $drain [expr {$track_y + 0.2}]
    rect metal2 [expr {$drain - 0.2}] $y [expr {$drain + 0.2}] [expr {$track_y + 0.2}]
    via1 $drain $y
}

# labels
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
pin VDD metal2 -0.2 [expr {$vdd_y - 0.1}] 0.2 [expr {$vdd_y + 0.1}]
pin VSS metal1 -0.1 [expr {-$ring_y - 0.1}] 0.1 [expr {-$ring_y + 0.1}]
set gate_y [expr {$pair_w / 2 + 0.32}]
pin INP metal2 [lindex $inp 0] [expr {$pair_y + $gate_y - 0.1}] [lindex $inp 1] [expr {$pair_y + $gate_y + 0.1}]
pin INM metal2 [lindex $inm end-1] [expr {$pair_y - $gate_y - 0.1}] [lindex $inm end] [expr {$pair_y - $gate_y + 0.1}]
set gate_y [expr {$tail_y + $tail_w / 2 + 0.32}]
pin PB1 metal1 -0.2 [expr {$gate_y - 0.1}] 0.2 [expr {$gate_y + 0.1}]
set gate_y [expr {$diff_y + $switch_w / 2 + 0.275}]
pin FAST metal1 -0.1 [expr {$gate_y - 0.1}] 0.1 [expr {$gate_y + 0.1}]
pin OP metal2 [expr {$op_x - 0.1}] [expr {$head_y + 1.0}] [expr {$op_x + 0.1}] [expr {$head_y + 1.2}]
pin OM metal2 [expr {$om_x - 0.1}] [expr {$head_y + 1.0}] [expr {$om_x + 0.1}] [expr {$head_y + 1.2}]

file mkdir build/layout
gds write build/layout/narzcd_preamp.gds
quit -noprompt
