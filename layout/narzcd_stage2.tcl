# device sizes, w is the total width of one device
set pair_w 40
set pair_l 0.5
set pair_nf 4
set mirror_w 20
set mirror_l 0.5
set mirror_nf 4
set mirror_orient {}
set tail_w 240
set tail_l 1
set tail_nf 24

# pitches and offsets below follow the kit generators' own geometry
set pair_finger_w [expr {double($pair_w) / $pair_nf}]
set mirror_finger_w [expr {double($mirror_w) / $mirror_nf}]
set tail_finger_w [expr {double($tail_w) / $tail_nf}]
set pair_pitch [expr {$pair_l + 0.29}]
set mirror_pitch [expr {$mirror_l + 0.29}]
set tail_pitch [expr {$tail_l + 0.29}]

# a failed check leaves no GDS behind, not the last one drawn
set gds build/layout/narzcd_stage2.gds
file delete $gds
drc off
snap internal
load narzcd_stage2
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
    rect $layer [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.16}]
}

proc wire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc make {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

# every placement is recorded, so that matched devices can be compared
proc place {name cell x y {orient ""}} {
    global placed
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    dict set placed $name [list $cell $x $y $orient]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# guard ring centre lines, as half width and half height
proc ring {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [magic::i2u $x2] [magic::i2u $y2]]
}

# A script error leaves Magic's exit status at 0, so a failed check exits 1
# to stop the build, before the GDS is written.
proc check {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "narzcd_stage2: $message"
        exit 1
    }
}

proc centroid {points} {
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [expr {[llength $points] / 2}]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# offset of two groups' centroids, stopping above the limit
proc match {group a b limit} {
    lassign [centroid $a] xa ya
    lassign [centroid $b] xb yb
    set dx [expr {abs($xa - $xb)}]
    set dy [expr {abs($ya - $yb)}]
    puts [format "centroid %s: dx %.4f um, dy %.4f um, limit %.4f um" $group $dx $dy $limit]
    if {$dx > $limit + 1e-9 || $dy > $limit + 1e-9} {
        error [format "%s centroids differ by %.4f, %.4f um (limit %.4f um)" $group $dx $dy $limit]
    }
}

# strip nets of a row of single fingers: a strip between fingers of one device
# is its drain, a strip between the two devices their common source, and an
# end strip the drain of its finger; every finger must sit between its drain
# and the source
proc strips {order drain source} {
    set nets [list [dict get $drain [lindex $order 0]]]
    for {set k 1} {$k < [llength $order]} {incr k} {
        set left [lindex $order [expr {$k - 1}]]
        set right [lindex $order $k]
        lappend nets [expr {$left eq $right ? [dict get $drain $left] : $source}]
    }
    lappend nets [dict get $drain [lindex $order end]]
    for {set k 0} {$k < [llength $order]} {incr k} {
        set letter [lindex $order $k]
        set sides [lsort [lrange $nets $k [expr {$k + 1}]]]
        if {$sides ne [lsort [list $source [dict get $drain $letter]]]} {
            error "finger $k of $order has strips $sides"
        }
    }
    return $nets
}

# devices
# Metal 1 covers only the middle 2 um of each pair drain strip, to keep the
# common-source and supply metal off X and MIRROR.
set pair [make sky130_fd_pr__pfet_01v8_lvt w $pair_finger_w l $pair_l nf $pair_nf m 2 \
    guard 1 viagl 100 viagr 100 viadrn 20]
set tail [make sky130_fd_pr__pfet_01v8 w $tail_finger_w l $tail_l nf [expr {$tail_nf / 4}] m 2 \
    guard 1 viagl 100 viagr 100]
set mirror [make sky130_fd_pr__nfet_01v8_lvt w $mirror_finger_w l $mirror_l \
    nf [expr {2 * $mirror_nf + 2}] guard 1 viagl 100 viagr 100 viadrn 20]
load narzcd_stage2
box values 0 0 0 0
set placed {}

# floorplan: the pair on the axis between two tail halves that share its ring
# sides, the mirror above, OP and OM along the bottom
lassign [ring $pair] pair_ring pair_high
lassign [ring $tail] tail_ring tail_high
lassign [ring $mirror] mirror_ring mirror_high
set row [expr {$pair_finger_w / 2.0 + 0.59}]
set gate_y [expr {$pair_finger_w / 2.0 + 0.32}]
set tail_x [expr {$pair_ring + $tail_ring}]
set outer [expr {$tail_x + $tail_ring}]
set mirror_y [expr {$pair_high + 0.265 + 1.2 + $mirror_high + 0.085}]
set edge [expr {$outer + 1.1}]
set lane [expr {$outer + 0.9}]
set pb3_y [expr {-$pair_high - 0.9}]
set input_y [expr {$pb3_y - 1.5}]

place XPAIR $pair 0 0
place XTAILL $tail -$tail_x 0
place XTAILR $tail $tail_x 0
place XMIRROR $mirror 0 $mirror_y $mirror_orient

# one n-well over the pair and both tail halves, all on VDD
rect nwell [expr {-$outer - 0.265}] [expr {-$pair_high - 0.265}] \
    [expr {$outer + 0.265}] [expr {$pair_high + 0.265}]

# input pair
# Two rows of single fingers, A B B A over B A A B (A is XMP1, gate OP), with no
# dummy fingers: each device already has two of the four end fingers, and a
# dummy beside an end drain would add its diffusion to that drain.
set rows {{A B B A} {B A A B}}
set pair_drain {A MIRROR B X}
set pair_fingers {}
proc pair_x {k} {
    global pair_nf pair_pitch
    return [expr {($k - $pair_nf / 2.0) * $pair_pitch}]
}
set cs_offset 3.0
set drain_offset 0.8
set vdd_offset [expr {$row + 4.2}]
set spans {}
foreach order $rows side {1 -1} {
    set row_y [expr {$side * $row}]
    check {set nets [strips $order $pair_drain CS]}
    for {set k 0} {$k < $pair_nf} {incr k} {
        lappend pair_fingers [lindex $order $k] [pair_x [expr {$k + 0.5}]] $row_y
    }

    # common source above and below the middle, X above and MIRROR below it
    foreach k [lsearch -all $nets CS] {
        foreach dy [list $cs_offset -$cs_offset] {via1 [pair_x $k] [expr {$row_y + $dy}]}
    }
    foreach net {X MIRROR} dy [list $drain_offset -$drain_offset] {
        set y [expr {$row_y + $dy}]
        set xs {}
        foreach k [lsearch -all $nets $net] {
            via1 [pair_x $k] $y
            lappend xs [pair_x $k]
        }
        dict set spans $net $side [list $xs $y]
    }

    # gates: A on the pads between the rows, B on the outer pads
    foreach top {1 -1} {
        set y [expr {$row_y + $top * $gate_y}]
        for {set k 0} {$k < $pair_nf} {incr k} {
            set x [pair_x [expr {$k + 0.5}]]
            pad $x $y
            set letter [lindex $order $k]
            if {($letter eq "A") == ($top == -$side)} {
                via1 $x $y
                dict lappend gates [expr {$letter eq "A" ? "OP" : "OM"}] $x $y
            }
        }
    }
}

# drains rise to the mirror on metal 3 over the outer fingers, apart
set mirror_lane [expr {-1.5 * $pair_pitch}]
set x_lane [expr {1.5 * $pair_pitch}]
foreach net {MIRROR X} x [list $mirror_lane $x_lane] {
    foreach side {1 -1} {
        lassign [dict get $spans $net $side] xs y
        strap metal2 [tcl::mathfunc::min $x {*}$xs] [tcl::mathfunc::max $x {*}$xs] $y
        via2 $x $y
    }
}

# common source straps run on through the tail halves' drains
set cs_ys {}
foreach side {1 -1} {
    foreach dy [list $cs_offset -$cs_offset] {
        set y [expr {$side * $row + $dy}]
        strap metal2 [expr {-$tail_x - 2 * $tail_pitch}] [expr {$tail_x + 2 * $tail_pitch}] $y
        lappend cs_ys $y
    }
}

# tail halves: sources on the even strips and the ring sides to VDD near
# each row's outer end, where the pair's drain strips have no metal 1, drains on the common-source straps, which meet on metal 3
# over the drains, gates on the pads between the rows
set half_nf [expr {$tail_nf / 4}]
set tail_pad [expr {$row - $tail_finger_w / 2.0 - 0.32}]
foreach side {-1 1} {
    set xc [expr {$side * $tail_x}]
    for {set j 0} {$j <= $half_nf} {incr j} {
        set x [expr {$xc + ($j - $half_nf / 2.0) * $tail_pitch}]
        foreach row_side {1 -1} {
            if {$j % 2 == 0} {
                via1 $x [expr {$row_side * $vdd_offset}]
            } else {
                foreach dy [list $cs_offset -$cs_offset] {via1 $x [expr {$row_side * $row + $dy}]}
            }
        }
        if {$j % 2 == 1} {
            wire metal3 $x [lindex $cs_ys 0] [lindex $cs_ys end]
            foreach y $cs_ys {via2 $x $y}
        }
    }
    foreach row_side {1 -1} {
        via1 [expr {$side * $pair_ring}] [expr {$row_side * $vdd_offset}]
        via1 [expr {$side * $outer}] [expr {$row_side * $vdd_offset}]
    }
    set first [expr {$xc - ($half_nf / 2.0 - 0.5) * $tail_pitch}]
    set last [expr {$xc + ($half_nf / 2.0 - 0.5) * $tail_pitch}]
    rect metal1 [expr {$first - 0.3}] [expr {-$tail_pad - 0.13}] [expr {$last + 0.3}] [expr {$tail_pad + 0.13}]
    set end [expr {$side > 0 ? $last : $first}]
    via1 $end 0
    strap metal2 $end [expr {$side * $lane}] 0
    via2 [expr {$side * $lane}] 0
    wire metal3 [expr {$side * $lane}] 0 $pb3_y
    via2 [expr {$side * $lane}] $pb3_y
}
foreach row_side {1 -1} {
    strap metal2 -$edge $outer [expr {$row_side * $vdd_offset}]
}
strap metal2 -$lane $lane $pb3_y

# OP: the inner pads make one plate, out to a metal 3 lane at the left ring side
# OM: the outer straps meet on the mirror-image lane at the right ring side
# Both lanes run the whole pair height, so that the two nets see the same wiring.
set op_xs {}
foreach {x y} [dict get $gates OP] {lappend op_xs $x}
set inner [expr {$row - $gate_y}]
rect metal2 [expr {-$pair_ring - 0.185}] [expr {-$inner - 0.16}] \
    [expr {[tcl::mathfunc::max {*}$op_xs] + 0.16}] [expr {$inner + 0.16}]
via2 -$pair_ring 0
foreach y [list [expr {$row + $gate_y}] [expr {-$row - $gate_y}]] {
    set xs {}
    foreach {x yy} [dict get $gates OM] {
        if {abs($yy - $y) < 0.01} {lappend xs $x}
    }
    strap metal2 [tcl::mathfunc::min {*}$xs] $pair_ring $y
    via2 $pair_ring $y
}
foreach side {-1 1} {
    set x [expr {$side * $pair_ring}]
    wire metal3 $x $input_y [expr {$row + $gate_y}]
    via2 $x $input_y
    strap metal2 $x [expr {$side * $edge}] $input_y
}

# common centroid of the pair, both devices' fingers to the database grid
set a {}
set b {}
foreach {letter x y} $pair_fingers {
    lappend [expr {$letter eq "A" ? "a" : "b"}] $x $y
}
check {match "input pair" $a $b [expr {[magic::i2u 1] / 2.0}]}

# Two rows in the same order, A B B A over A B B A, have equal centroids as well,
# but leave A on the outer columns, so the rows must cross column by column.
check {
    set columns {}
    foreach {letter x y} $pair_fingers {
        dict lappend columns [format %.3f $x] $letter
    }
    dict for {x letters} $columns {
        if {[lsort $letters] ne {A B}} {
            error "the pair's column at $x um holds $letters"
        }
    }
}

# mirror
# One row of drains A B B A (A is the diode XMN1), each shared by two fingers,
# with a dummy at each end. The end strips are sources, so the dummies sit on
# VSS diffusion only.
set mirror_drains {A B B A}
set mirror_nets {VSS VSS}
foreach letter $mirror_drains {
    lappend mirror_nets [dict get {A MIRROR B X} $letter] VSS
}
lappend mirror_nets VSS
set count [expr {[llength $mirror_nets] - 1}]
proc mirror_x {k} {
    global count mirror_pitch
    return [expr {($k - $count / 2.0) * $mirror_pitch}]
}
set mirror_fingers {}
for {set k 0} {$k < $count} {incr k} {
    set sides [lrange $mirror_nets $k [expr {$k + 1}]]
    set drain [lsearch -inline -not $sides VSS]
    if {$drain eq ""} continue
    lappend mirror_fingers [expr {$drain eq "MIRROR" ? "A" : "B"}] [mirror_x [expr {$k + 0.5}]] $mirror_y
}
check {
    if {$count != 2 * $mirror_nf + 2 || [llength $mirror_fingers] != 6 * $mirror_nf} {
        error "the mirror row has $count fingers for two devices of $mirror_nf"
    }
}

# straps: VSS over the upper part with the ring sides, X and MIRROR on the
# middle of the drain strips, X out to the right edge on metal 3
# The generator's drain strips are the even ones, so the end strips, which are
# VSS here, have metal 1 only in the middle too and reach the ring there.
set vss_y [expr {$mirror_y + 1.6}]
set x_y [expr {$mirror_y + 0.1}]
set diode_y [expr {$mirror_y - 0.46}]
foreach k [lsearch -all $mirror_nets VSS] {
    if {$k % 2} {via1 [mirror_x $k] $vss_y}
}
foreach side {-1 1} {
    rect metal1 [expr {$side * $mirror_ring}] [expr {$mirror_y - 0.115}] \
        [expr {$side * [mirror_x $count]}] [expr {$mirror_y + 0.115}]
}
via1 -$mirror_ring $vss_y
via1 $mirror_ring $vss_y
strap metal2 -$edge $mirror_ring $vss_y
set xs {}
foreach k [lsearch -all $mirror_nets X] {
    via1 [mirror_x $k] $x_y
    lappend xs [mirror_x $k]
}
strap metal2 [tcl::mathfunc::min {*}$xs] $x_lane $x_y
via2 $x_lane $x_y
rect metal3 $x_lane [expr {$x_y - 0.2}] $edge [expr {$x_y + 0.2}]
set xs {}
foreach k [lsearch -all $mirror_nets MIRROR] {
    via1 [mirror_x $k] $diode_y
    lappend xs [mirror_x $k]
}
strap metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $diode_y
via2 $mirror_lane $diode_y
foreach net {X MIRROR} x [list $x_lane $mirror_lane] top [list $x_y $diode_y] {
    lassign [dict get $spans $net -1] xs y
    wire metal3 $x $y $top
}

# gates on one metal 1 bar over the lower pads, with the diode's drains down to
# it; the dummies' gates go up to the ring on local interconnect
# the bar keeps to the generator's pad metal, which the diffusion strips clear
set pad_y [expr {$mirror_y - $mirror_finger_w / 2.0 - 0.275}]
set first [mirror_x 1.5]
set last [mirror_x [expr {$count - 1.5}]]
rect metal1 [expr {$first - 0.15}] [expr {$pad_y - 0.115}] [expr {$last + 0.15}] [expr {$pad_y + 0.115}]
foreach k [lsearch -all $mirror_nets MIRROR] {
    set x [mirror_x $k]
    rect metal1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $diode_y
}
foreach k [list 0 [expr {$count - 1}]] {
    set x [mirror_x [expr {$k + 0.5}]]
    set half [expr {$mirror_l / 2.0 - 0.1}]
    rect li [expr {$x - $half}] [expr {$mirror_y + $mirror_finger_w / 2.0 + 0.32}] \
        [expr {$x + $half}] [expr {$mirror_y + $mirror_high}]
}

# common centroid of the mirror
set a {}
set b {}
foreach {letter x y} $mirror_fingers {
    lappend [expr {$letter eq "A" ? "a" : "b"}] $x $y
}
check {match "mirror" $a $b [expr {[magic::i2u 1] / 2.0}]}

# ports
pin OP metal2 [expr {-$edge + 0.2}] $input_y
pin OM metal2 [expr {$edge - 0.2}] $input_y
pin X metal3 [expr {$edge - 0.2}] $x_y
pin VDD metal2 [expr {-$edge + 0.2}] $vdd_offset
pin VSS metal2 [expr {-$edge + 0.2}] $vss_y
pin PB3 metal3 -$lane [expr {-$row}]

file mkdir build/layout
gds write $gds
quit -noprompt
