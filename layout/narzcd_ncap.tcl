# device sizes, w is the total width of one device
set current_w 10
set current_l 1
set current_nf 1
set pair_w 3
set pair_l 0.8
set pair_nf 1
set cap_w 3
set cap_l 3

# helpers
proc um {value} {
    return [format %.3fum $value]
}

proc area {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y} {
    set half [expr {[dict get {via1 0.26 via2 0.28 via3 0.32} $type] / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${type}_draw
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    area [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# guard ring centre lines, as half width and half height
proc ring {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [magic::i2u $x2] [magic::i2u $y2]]
}

# devices
# each current source shares its diffusion with a dummy finger at the outer end
set current_fingers [expr {$current_nf + 1}]
set current_finger_w [expr {double($current_w) / $current_nf}]
set pair_finger_w [expr {double($pair_w) / $pair_nf}]
set current [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $current_finger_w l $current_l nf $current_fingers guard 1 viagl 100 viagr 100]
set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w $pair_finger_w l $pair_l nf $pair_nf guard 1 viagl 100 viagr 100]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]

cellname create narzcd_ncap
load narzcd_ncap

# generator geometry
# the generator puts contacts 0.145 um from each gate and poly pads 0.32 um
# past the diffusion, and each well 0.265 um past its ring
lassign [ring $current] current_ring_x current_ring_y
lassign [ring $pair] pair_ring_x pair_ring_y
set current_pitch [expr {$current_l + 0.29}]
set current_pad [expr {$current_finger_w / 2.0 + 0.32}]
set pair_pitch [expr {$pair_l + 0.29}]
set pair_pad [expr {$pair_finger_w / 2.0 + 0.32}]
set well [expr {0.265 + 1.4 / 2}]

# the generator centres the cell on plate and bottom contact together,
# so the plate sits 0.73 um left of the cell origin
set cap_shift 0.73
set cap_pad [expr {$cap_w / 2.0 + 1.4}]

# contact k and finger k, counted from the outer end of the side
proc current_contact {side k} {
    global current_ring_x current_pitch current_fingers
    return [expr {$side * ($current_ring_x + ($current_fingers / 2.0 - $k) * $current_pitch)}]
}

proc pair_contact {side k} {
    global pair_x pair_pitch pair_nf
    return [expr {$side * ($pair_x + ($pair_nf / 2.0 - $k) * $pair_pitch)}]
}

# placement, mirrored about x = 0
place $current sources_left -$current_ring_x 0
place $current sources_right $current_ring_x 0
set pair_y [expr {-($current_ring_y + $pair_ring_y + 2 * $well)}]
set pair_x [expr {$pair_ring_x + $well}]
place $pair XMX1 -$pair_x $pair_y
place $pair XMX2 $pair_x $pair_y
set track_high [expr {$pair_y - $pair_ring_y - 1.0}]
set track_low [expr {$track_high - 1.2}]
set track_middle [expr {($track_high + $track_low) / 2.0}]
set cross 0.5
set cap_y [expr {$track_low - 2.0 - $cap_l / 2.0}]
place $cap XC1 $cap_shift $cap_y

# VDD strap over sources, dummies and ring sides
wire m2 0.4 [expr {-2 * $current_ring_x}] 0 [expr {2 * $current_ring_x}] 0
via via1 0 0
foreach side {-1 1} {
    via via1 [expr {2 * $side * $current_ring_x}] 0
    for {set k 0} {$k <= $current_fingers} {incr k} {
        if {$k < 2 || $k % 2} {
            via via1 [current_contact $side $k] 0
        }
    }
}

# dummy gates to the ring
foreach side {-1 1} {
    set x [current_contact $side 0.5]
    set half [expr {$current_l / 2.0 - 0.1}]
    rect li [expr {$x - $half}] $current_pad [expr {$x + $half}] $current_ring_y
}

# PB2 gates
foreach side {-1 1} {
    for {set k 1} {$k < $current_fingers} {incr k} {
        via via1 [current_contact $side [expr {$k + 0.5}]] $current_pad
    }
}
wire m2 0.36 [current_contact -1 1.5] $current_pad [current_contact 1 1.5] $current_pad
wire m2 0.4 0 $current_pad 0 [expr {$current_ring_y + 0.8}]

# S1 and S2 down to the pair sources and on to the capacitor
set y_via1 [expr {-$current_finger_w / 2.0 + 0.13}]
set y_via2 [expr {$y_via1 - 0.5}]
set y_via3 [expr {$pair_y - 0.6}]
set y_source [expr {$pair_y + $pair_finger_w / 2.0 - 0.13}]
set y_drain [expr {$pair_y - $pair_finger_w / 2.0 + 0.13}]
set inner [expr {$current_fingers - $current_fingers % 2}]
foreach side {-1 1} {
    for {set k 2} {$k <= $inner} {incr k 2} {
        set x [current_contact $side $k]
        via via1 $x $y_via1
        via via2 $x $y_via2
        wire m2 0.28 $x $y_via1 $x $y_via2
    }
    set drop [current_contact $side $inner]
    set ring_side [expr {$side * ($pair_x - $pair_ring_x)}]
    wire m3 0.42 [current_contact $side 2] $y_via2 $drop $y_via2
    wire m3 0.42 $drop $y_via2 $drop $y_via3
    via via2 $drop $y_source
    via via3 $drop $y_via3
    via via1 $ring_side $y_source
    wire m2 0.36 $drop $y_source $ring_side $y_source
    wire m2 0.36 $ring_side $y_source [pair_contact $side 1] $y_source
    for {set k 0} {$k <= $pair_nf} {incr k} {
        if {$k % 2} {
            via via1 [pair_contact $side $k] $y_source
        } else {
            via via1 [pair_contact $side $k] $y_drain
        }
    }
}

# top plate from the left, bottom plate contact on the right
# S1 and S2 come down clear of the crossing, so that OP and OM see the same
# coupling to them
set lane [expr {max(abs($drop), $cross + 0.9)}]
set plate [expr {min($lane, $cap_w / 2.0 - 0.4)}]
set jog [expr {$cap_y + $cap_l / 2.0 + 0.7}]
foreach {side end} [list -1 -$plate 1 $cap_pad] {
    set x [expr {$side * $lane}]
    wire m4 0.4 [expr {$side * abs($drop)}] $y_via3 $x $y_via3
    wire m4 0.4 $x $y_via3 $x $jog
    wire m4 0.4 $x $jog $end $jog
    wire m4 0.4 $end $jog $end $cap_y
}

# crossed gates, mirror images except for the layer at the centre crossing
foreach side {-1 1} {
    set drain [pair_contact $side 0]
    set gate [expr {-$side * $pair_x}]
    set y_gate [expr {$pair_y - $pair_pad}]
    wire m2 0.3 $drain $y_drain [pair_contact $side [expr {$pair_nf - $pair_nf % 2}]] $y_drain
    wire m2 0.3 $drain $y_drain $drain $track_high
    wire m2 0.36 $drain $track_high [expr {$side * $cross}] $track_high
    wire m1 0.23 [pair_contact $side 0.5] $y_gate [pair_contact $side [expr {$pair_nf - 0.5}]] $y_gate
    wire m1 0.26 $gate $y_gate $gate $track_low
    via via1 $gate $track_low
    wire m2 0.36 $gate $track_low [expr {-$side * $cross}] $track_low
}
# OP crosses on m1, OM on m3
via via1 -$cross $track_high
wire m1 0.26 -$cross $track_high -$cross $track_middle
wire m1 0.26 -$cross $track_middle $cross $track_middle
wire m1 0.26 $cross $track_middle $cross $track_low
via via1 $cross $track_low
via via2 $cross $track_high
wire m3 0.38 $cross $track_high $cross $track_middle
wire m3 0.38 $cross $track_middle -$cross $track_middle
wire m3 0.38 -$cross $track_middle -$cross $track_low
via via2 -$cross $track_low

# substrate tap
set tap_y [expr {$cap_y - $cap_l / 2.0 - 1.2}]
area -1.5 [expr {$tap_y - 0.085}] 1.5 [expr {$tap_y + 0.085}]
sky130::subconn_draw
sky130::mcon_draw

# ports
pin VDD metal2 [expr {-1.5 * $current_ring_x}] 0
pin VSS metal1 0 $tap_y
pin OP metal2 [pair_contact -1 0] $track_high
pin OM metal2 [pair_contact 1 0] $track_high
pin PB2 metal2 0 [expr {$current_ring_y + 0.6}]

select top cell
gds write build/layout/narzcd_ncap.gds
quit -noprompt
