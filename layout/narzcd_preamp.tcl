# device sizes
set tail_w 10
set tail_l 1
set tail_nf 12
set pair_w 10
set pair_l 0.3
set pair_nf 6
set pair_drain_metal 20
set load_w 1.41
set load_l 7.6
set load_units 13
set load_tap 5
set narrow_w 0.69
set narrow_l 10
set narrow_units 7
# HB and HA follow the fourth and sixth narrow units, at joins 3 and 5
set narrow_b 3
set narrow_a 5
set range_w 6
set range_l 0.5
set tap2_w 10
set tap2_l 0.15
set hys_w 4
set hys_l 0.15
set invp_w 1
set invn_w 0.5
set inv_l 0.5

# pitches and offsets below follow the kit generators' own geometry
set tail_pitch [expr {$tail_l + 0.29}]
set pair_pitch [expr {$pair_l + 0.29}]
set load_pitch [expr {$load_w + 0.48}]
set narrow_pitch [expr {$narrow_w + 0.48}]

# a failed check leaves no GDS behind, not the last one drawn
set gds build/layout/narzcd_preamp.gds
file delete $gds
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

proc wire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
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

# a gate pad taken up to metal 2, widened in x only: the diffusion
# contacts end 0.16 um below or above it
proc pad_via {x y} {
    rect metal1 [expr {$x - 0.185}] [expr {$y - 0.13}] [expr {$x + 0.185}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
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

# diffusion strips, gate pads and guard ring of a generated MOS cell, in its own um
proc shape {cell} {
    load $cell
    set type [string index [lindex [split $cell _] 4] 0]
    set sub [dict get {n psubdiff p nsubdiff} $type]
    set bounds {}
    foreach layer [list ${type}diffc polycont $sub] {
        box values -100um -100um 100um 100um
        select area $layer
        lappend bounds [lmap v [select bbox] {magic::i2u $v}]
        select clear
    }
    lassign $bounds contacts pads ring
    set nf [dict get [cellname list property $cell parameters] nf]
    set first [expr {[lindex $contacts 0] + 0.085}]
    set step [expr {([lindex $contacts 2] - 0.085 - $first) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$first + $k * $step}]
    }
    return [dict create strips $strips \
        top [expr {[lindex $pads 3] - 0.085}] bottom [expr {[lindex $pads 1] + 0.085}] \
        side [expr {[lindex $ring 2] - 0.085}] high [lindex $ring 3]]
}

proc at {cell key} {
    global shapes
    return [dict get $shapes($cell) $key]
}

# A script error leaves Magic's exit status at 0, so a failed check exits 1
# to stop the build, before the GDS is written.
proc check {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "narzcd_preamp: $message"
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

# devices of the range and hysteresis switches and of the inverter, measured
# before the block is drawn
set range [make sky130_fd_pr__nfet_01v8 w $range_w l $range_l nf 2 guard 1 viagl 100 viagr 100]
set tap2 [make sky130_fd_pr__nfet_01v8 w $tap2_w l $tap2_l nf 1 guard 1 viagl 100 viagr 100]
set hys [make sky130_fd_pr__nfet_01v8 w $hys_w l $hys_l nf 4 guard 1 viagl 100 viagr 100]
set invp [make sky130_fd_pr__pfet_01v8 w $invp_w l $inv_l nf 1 guard 1 viagl 100 viagr 100]
set invn [make sky130_fd_pr__nfet_01v8 w $invn_w l $inv_l nf 1 guard 1 viagl 100 viagr 100]
foreach cell [list $range $tap2 $hys $invp $invn] {
    set shapes($cell) [shape $cell]
}
load narzcd_preamp
box values 0 0 0 0
set placed {}

# input pair
# Two rows of single fingers, A B B A A B over B A A B B A (A is XM1), so that
# the centroids coincide in both axes. The rows have no dummy fingers. A dummy
# beside an end drain can only be tied to that output, which put a dead finger's
# diffusion on OP and OM and doubled their junction capacitance. Without them
# each device still has two of the four end fingers.
set rows {{A B B A A B} {B A A B B A}}
set fingers $pair_nf
set pair_fingers {}
foreach order $rows {
    check {if {[llength $order] != $fingers} {error "a pair row needs $fingers fingers"}}
}

# floorplan: loads at the origin, narrow loads below them with their rings
# 0.34 um apart, pair above with the tail beside it
set load_half [expr {$load_l / 2.0 + 2.855}]
set pair_row [expr {$pair_w / 2.0 + 0.59}]
set pair_half [expr {$pair_row + $pair_w / 2.0 + 1.095}]
set pair_y [expr {$load_half + 1.0 + $pair_half}]
set narrow_y [expr {-($load_l / 2.0 + 2.73 + 0.34 + $narrow_l / 2.0 + 2.73)}]

# the tail in two halves of six fingers, one each side of the pair's upper
# row, so that it needs no band of its own
set half_nf [expr {$tail_nf / 2}]
set tail_ring [expr {$half_nf / 2.0 * $tail_pitch + 0.57}]
set pair_ring [expr {$fingers / 2.0 * $pair_pitch + 0.57}]
set tail_x [expr {$pair_ring + 0.265 + 1.5 + $tail_ring + 0.265}]
set tail_y [expr {$pair_y + $pair_row}]

# placement
# Guard rings carry metal on two opposite sides at most, because the
# generator's corner contacts break the mcon and metal1 rules where two metal
# sides meet.
set tail [make sky130_fd_pr__pfet_01v8 w $tail_w l $tail_l nf $half_nf \
    guard 1 viagl 100 viagr 100]
place XMTL $tail -$tail_x $tail_y
place XMTR $tail $tail_x $tail_y
# Metal 1 covers only the middle 2 um of each pair drain strip, because a full
# strip beside the common-source strips added about 5 fF to OP and OM.
place XPAIR [make sky130_fd_pr__pfet_01v8 w $pair_w l $pair_l nf $fingers m 2 \
    guard 1 viagl 100 viagr 100 viadrn $pair_drain_metal] 0 $pair_y
place XLOAD [make sky130_fd_pr__res_high_po_1p41 w $load_w l $load_l \
    nx [expr {2 * $load_units + 2}] guard 1 viagb 100] 0 0
place XNARROW [make sky130_fd_pr__res_high_po_0p69 w $narrow_w l $narrow_l \
    nx [expr {2 * $narrow_units + 2}] guard 1 viagb 100] 0 $narrow_y

# tail halves, sources on the even strips; the pair's common-source strap
# runs on through both halves' drains
set cs_offset [expr {0.3 * $pair_w}]
set vdd_y [expr {$tail_y + $cs_offset}]
set tail_cs_y [expr {$tail_y - $cs_offset}]
set outer [expr {$tail_x + $tail_ring}]
set gate_y [expr {$tail_y + $tail_w / 2.0 + 0.32}]
set edge [expr {($half_nf / 2.0 - 0.5) * $tail_pitch + $tail_l / 2.0 - 0.02}]
# PB1 on metal 1 and VDD on metal 2 along the top, clear of the rings' metal sides
set pb1_y [expr {$pair_y + $pair_half}]
set top_y $pb1_y
strap metal2 -$outer $outer $tail_cs_y
foreach side {-1 1} {
    set xc [expr {$side * $tail_x}]
    rect metal1 [expr {$xc - $edge}] [expr {$gate_y - 0.115}] [expr {$xc + $edge}] [expr {$gate_y + 0.115}]
    strap metal2 [expr {$xc - $tail_ring}] [expr {$xc + $tail_ring}] $vdd_y
    via1 [expr {$xc - $tail_ring}] $vdd_y
    via1 [expr {$xc + $tail_ring}] $vdd_y
    for {set j 0} {$j <= $half_nf} {incr j} {
        set x [expr {$xc + ($j - $half_nf / 2.0) * $tail_pitch}]
        if {$j % 2 == 0} {via1 $x $vdd_y} else {via1 $x $tail_cs_y}
    }
    # VDD up the outer ring side, PB1 up from the gate bar's inner end
    wire metal2 [expr {$side * $outer}] $vdd_y [expr {$top_y + 0.16}]
    set inner_end [expr {$side * ($tail_x - $edge)}]
    rect metal1 [expr {$inner_end - 0.115}] $gate_y [expr {$inner_end + 0.115}] [expr {$pb1_y + 0.115}]
}
strap metal2 -$outer $outer $top_y
rect metal1 [expr {-($tail_x - $edge) - 0.115}] [expr {$pb1_y - 0.115}] \
    [expr {$tail_x - $edge + 0.115}] [expr {$pb1_y + 0.115}]

# pair rows: a strip between fingers of one device is its drain, a strip
# between the two devices the common source, and an end strip the drain of
# its finger
set ring $pair_ring
set gate_y [expr {$pair_w / 2.0 + 0.32}]
set om_x [expr {($load_units - 0.5) * $load_pitch}]
set op_x [expr {-$om_x}]
set jog_x [expr {$pair_ring + 0.265 + 0.75}]
set out_dy 0.8
array set drain {A OM B OP}
proc pair_x {k} {
    global fingers pair_pitch
    return [expr {($k - $fingers / 2.0) * $pair_pitch}]
}
set inp {}
set inm {}
foreach order $rows side {1 -1} {
    set row_y [expr {$pair_y + $side * $pair_row}]
    set nets {}
    for {set k 1} {$k < $fingers} {incr k} {
        set left [lindex $order [expr {$k - 1}]]
        set right [lindex $order $k]
        lappend nets [expr {$left eq $right ? $drain($left) : "CS"}]
    }
    set nets [list $drain([lindex $order 0]) {*}$nets $drain([lindex $order end])]
    for {set k 0} {$k < $fingers} {incr k} {
        set letter [lindex $order $k]
        set pair [lsort [lrange $nets $k [expr {$k + 1}]]]
        check {
            if {$pair ne [list CS $drain($letter)]} {
                error "pair finger $k of row $order has strips $pair"
            }
        }
        lappend pair_fingers $letter [pair_x [expr {$k + 0.5}]] $row_y
    }

    # straps: common source above and below the middle, OM and OP beside it;
    # the lower row's OM and OP go on to the loads, the upper row's join them
    # on metal 3 between the pair and the tail
    foreach y [list [expr {$row_y + $cs_offset}] [expr {$row_y - $cs_offset}]] {
        strap metal2 -$ring $ring $y
        via1 -$ring $y
        via1 $ring $y
    }
    set spans {OM {} OP {}}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [pair_x $k]
        set net [lindex $nets $k]
        if {$net eq "CS"} {
            foreach y [list [expr {$row_y + $cs_offset}] [expr {$row_y - $cs_offset}]] {via1 $x $y}
        } else {
            via1 $x [expr {$row_y + ($net eq "OM" ? $out_dy : -$out_dy)}]
            dict lappend spans $net $x
        }
    }
    set reach [expr {$side > 0 ? $jog_x : $om_x}]
    strap metal2 [tcl::mathfunc::min {*}[dict get $spans OM]] $reach [expr {$row_y + $out_dy}]
    strap metal2 -$reach [tcl::mathfunc::max {*}[dict get $spans OP]] [expr {$row_y - $out_dy}]

    # gates: A on the pads between the rows, B on the outer pads
    foreach top {1 -1} {
        set y [expr {$row_y + $top * $gate_y}]
        for {set k 0} {$k < $fingers} {incr k} {
            set x [pair_x [expr {$k + 0.5}]]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            set letter [lindex $order $k]
            if {($letter eq "A") == ($top == -$side)} {
                via1 $x $y
                lappend [expr {$letter eq "A" ? "inp" : "inm"}] $x $y
            }
        }
    }
}
foreach net {OM OP} sign {1 -1} dy [list $out_dy -$out_dy] {
    set x [expr {$sign * $jog_x}]
    set high [expr {$pair_y + $pair_row + $dy}]
    set low [expr {$pair_y - $pair_row + $dy}]
    via2 $x $high
    via2 $x $low
    rect metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
}

# the rows' inner pads make one INP plate, the outer INM straps meet on
# metal 3 over the middle of the pair
set xs {}
foreach {x y} $inp {lappend xs $x}
set inp_left [tcl::mathfunc::min {*}$xs]
set inp_right [tcl::mathfunc::max {*}$xs]
set inner [expr {$pair_row - $gate_y}]
rect metal2 [expr {$inp_left - 0.16}] [expr {$pair_y - $inner - 0.16}] \
    [expr {$inp_right + 0.16}] [expr {$pair_y + $inner + 0.16}]
set inm_x 0.0
set inm_ys {}
foreach side {1 -1} {
    set y [expr {$pair_y + $side * ($pair_row + $gate_y)}]
    set xs [list $inm_x]
    foreach {x yy} $inm {
        if {abs($yy - $y) < 0.01} {lappend xs $x}
    }
    strap metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    via2 $inm_x $y
    lappend inm_ys $y
}
rect metal3 [expr {$inm_x - 0.2}] [lindex $inm_ys 1] [expr {$inm_x + 0.2}] [lindex $inm_ys 0]

# common centroid: both devices' fingers to the database grid
set a {}
set b {}
foreach {letter x y} $pair_fingers {
    lappend [expr {$letter eq "A" ? "a" : "b"}] $x $y
}
check {match "input pair" $a $b [expr {[magic::i2u 1] / 2.0}]}

# loads
# Units go in the order PMMP with a dummy at each end. The P chain starts
# from the left and the M chain from the right, each joining alternate ends,
# bottom first.
proc order {count} {
    set p {}
    set m {}
    for {set position 0} {$position < $count} {incr position} {
        if {$position % 4 == 0 || $position % 4 == 3} {
            lappend p $position
            lappend m [expr {$count - 1 - $position}]
        }
    }
    return [list $p $m]
}

# heads of a row of units, joined along one chain: metal 1 at the top,
# a metal 2 track over the bottom heads
proc join_chain {xs y0 length track} {
    set head_y [expr {$length / 2.0 + 1.0}]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set a [lindex $xs $k]
        set b [lindex $xs [expr {$k + 1}]]
        if {$k % 2 == 1} {
            rect metal1 $a [expr {$y0 + $head_y - 0.4}] $b [expr {$y0 + $head_y + 0.4}]
        } else {
            set y [expr {$y0 - $length / 2.0 - $track}]
            via1 $a $y
            via1 $b $y
            strap metal2 $a $b $y
        }
    }
}

proc dummy {x y0 width length} {
    set half [expr {$width / 2.0 - 0.05}]
    set ring_y [expr {$length / 2.0 + 2.645}]
    rect metal1 [expr {$x - $half}] [expr {$y0 - $ring_y}] [expr {$x + $half}] [expr {$y0 + $ring_y}]
}

set count [expr {2 * $load_units}]
set head_y [expr {$load_l / 2.0 + 1.0}]
set ring_y [expr {$load_l / 2.0 + 2.645}]
proc unit_x {position} {
    global load_pitch load_units
    return [expr {($position + 0.5 - $load_units) * $load_pitch}]
}
lassign [order $count] chain_p chain_m
set wide_p [lmap p $chain_p {unit_x $p}]
set wide_m [lmap p $chain_m {unit_x $p}]
join_chain $wide_p 0 $load_l 0.55
join_chain $wide_m 0 $load_l 1.45
foreach position [list -1 $count] {
    dummy [unit_x $position] 0 $load_w $load_l
}
# 13 and 7 units a side in one row can't do better than one pitch over the count
check {match "wide loads" [concat {*}[lmap x $wide_p {list $x 0}]] \
    [concat {*}[lmap x $wide_m {list $x 0}]] [expr {$load_pitch / $load_units}]}

foreach x [list $op_x $om_x] dy [list -$out_dy $out_dy] {
    via1 $x $head_y
    wire metal2 $x $head_y [expr {$pair_y - $pair_row + $dy}]
}

# narrow loads, the P chain from the right under TP2 and the M chain from the left
set ncount [expr {2 * $narrow_units}]
set nhead_y [expr {$narrow_y + $narrow_l / 2.0 + 1.0}]
set nring_y [expr {$narrow_y - $narrow_l / 2.0 - 2.645}]
proc narrow_x {position} {
    global narrow_pitch narrow_units
    return [expr {($position + 0.5 - $narrow_units) * $narrow_pitch}]
}
lassign [order $ncount] chain_m2 chain_p2
set narrow_p [lmap p $chain_p2 {narrow_x $p}]
set narrow_m [lmap p $chain_m2 {narrow_x $p}]
join_chain $narrow_p $narrow_y $narrow_l 0.55
join_chain $narrow_m $narrow_y $narrow_l 1.45
foreach position [list -1 $ncount] {
    dummy [narrow_x $position] $narrow_y $narrow_w $narrow_l
}
# the last unit of each chain ends on the ring
set half [expr {$narrow_w / 2.0 - 0.05}]
foreach x [list [lindex $narrow_p end] [lindex $narrow_m end]] {
    rect metal1 [expr {$x - $half}] $nring_y [expr {$x + $half}] [expr {2 * $narrow_y - $nhead_y}]
}
check {match "narrow loads" [concat {*}[lmap x $narrow_p {list $x $narrow_y}]] \
    [concat {*}[lmap x $narrow_m {list $x $narrow_y}]] [expr {$narrow_pitch / $narrow_units}]}

# VSS along the bottom, under the narrow loads' ring
set vss_y $nring_y
set block_x [expr {($load_units + 1) * $load_pitch}]
rect metal1 -$block_x [expr {$vss_y - 0.115}] $block_x [expr {$vss_y + 0.115}]

# taps between the rows
# the first taps leave the wide units' tracks where the other chain's
# track has a gap; TP2 and TM2 drop on metal 3 past the other chain's track
set tap_track [expr {-$load_l / 2.0 - 2.65}]
set b_track [expr {$tap_track - 0.62}]
set a_track [expr {$b_track - 0.62}]
set tap [expr {$load_tap - 1}]
set tp_x [unit_x [expr {[lindex $chain_p $tap] + 1.5}]]
wire metal2 $tp_x [expr {-$load_l / 2.0 - 0.55}] $tap_track
wire metal2 [expr {-$tp_x}] [expr {-$load_l / 2.0 - 1.45}] $tap_track
# TP2 and TM2 leave at their own chain's track height, clear of the other's
set tap2_y(P) [expr {-$load_l / 2.0 - 0.55}]
set tap2_y(M) [expr {-$load_l / 2.0 - 1.45}]
set ends(P) [lindex $wide_p end]
set ends(M) [lindex $wide_m end]
foreach side {P M} {
    via1 $ends($side) $tap2_y($side)
    via2 $ends($side) $tap2_y($side)
}

# hysteresis nodes on the narrow units' top joins
set joins {}
foreach chain [list $narrow_p $narrow_m] net {P M} {
    foreach k [list $narrow_b $narrow_a] node {B A} {
        set x [expr {([lindex $chain $k] + [lindex $chain [expr {$k + 1}]]) / 2.0}]
        dict set joins H$node$net $x
        via1 $x $nhead_y
    }
}

# switch bands beside the narrow loads, the M side's to the right and the P
# side's mirrored to the left; each side has its own load's hysteresis and
# first-tap switches, and the other load's second-tap switch under its TP2 or TM2

# x in the right band, from the narrow ring outwards: drops of HA and HB, the
# hysteresis switches, the code-gate legs, the drop of TM and the first-tap
# switches; control lines 0.75 um apart under the lowest gate pad they take
set band_top [expr {-$load_l / 2.0 - 3.4}]
set drop_a 10.5
set drop_b 11.2
set hys_x 13.2
set leg_0 15.2
set leg_1 15.8
set drop_t 16.5
set range_x 18.3
set out_y [expr {$band_top - 8.2}]
set fast_y [expr {$out_y - 0.75}]
set dcmb_y [expr {$fast_y - 0.75}]
set hys1_y [expr {$dcmb_y - 0.75}]
set hys0_y [expr {$hys1_y - 0.75}]

proc band {side} {
    global hys range tap2 hys_x range_x band_top drop_a drop_b drop_t leg_0 leg_1 \
        joins ends tap_track b_track a_track vss_y out_y fast_y dcmb_y hys1_y hys0_y \
        gates tp_x nhead_y tap2_y ring_y
    set flip [expr {$side > 0 ? "" : "h"}]
    set own [expr {$side > 0 ? "M" : "P"}]
    set other [expr {$side > 0 ? "P" : "M"}]

    # hysteresis series switches: HB OUT HBS code HA OUT HAS code VSS
    set x [expr {$side * $hys_x}]
    set y [expr {$band_top - [at $hys high]}]
    place XH$own $hys $x $y $flip
    set strips [lmap s [at $hys strips] {expr {$x + $side * $s}}]
    set fingers {}
    for {set k 0} {$k < 4} {incr k} {
        lappend fingers [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
    }
    set top [expr {$y + [at $hys top]}]
    set bottom [expr {$y + [at $hys bottom]}]
    set entry_b [expr {$y + 1.0}]
    set entry_a [expr {$y - 0.5}]
    foreach node {B A} drop [list $drop_b $drop_a] track [list $b_track $a_track] \
        strip [list 0 2] entry [list $entry_b $entry_a] {
        set start [dict get $joins H$node$own]
        set d [expr {$side * $drop}]
        wire metal2 $start $nhead_y $track
        strap metal2 $start $d $track
        wire metal2 $d $track $entry
        strap metal2 $d [lindex $strips $strip] $entry
        via1 [lindex $strips $strip] $entry
    }
    # VSS strip to the ring's outer side, which reaches the VSS line
    set ring [expr {$x + $side * [at $hys side]}]
    rect metal1 [lindex $strips 4] [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
    rect metal1 [expr {$ring - 0.115}] $vss_y [expr {$ring + 0.115}] $y
    # OUT on the bottom pads of fingers 0 and 2
    foreach k {0 2} {
        set f [lindex $fingers $k]
        pad_via $f $bottom
        wire metal2 $f $out_y $bottom
        via2 $f $out_y
        lappend gates(OUT) $f
    }
    # code gates on the top pads of fingers 1 and 3, out past the ring to
    # HYS1 and HYS0 on the M side and to the VSS line on the P side
    set f1 [lindex $fingers 1]
    set f3 [lindex $fingers 3]
    pad_via $f1 $top
    pad_via $f3 $top
    set high [expr {$top + 0.625}]
    rect metal2 [expr {$f1 - 0.16}] $top [expr {$f1 + 0.16}] $high
    strap metal2 $f1 [expr {$side * $leg_1}] $high
    strap metal2 $f3 [expr {$side * $leg_0}] $top
    if {$own eq "M"} {
        wire metal2 [expr {$side * $leg_1}] $hys1_y $high
        wire metal2 [expr {$side * $leg_0}] $hys0_y $top
        via2 [expr {$side * $leg_1}] $hys1_y
        via2 [expr {$side * $leg_0}] $hys0_y
    } else {
        wire metal2 [expr {$side * $leg_1}] $vss_y $high
        wire metal2 [expr {$side * $leg_0}] $vss_y $top
        via1 [expr {$side * $leg_1}] $vss_y
        via1 [expr {$side * $leg_0}] $vss_y
    }

    # first-tap switches: T FAST S DCMB VSS
    set x [expr {$side * $range_x}]
    set y [expr {$band_top - [at $range high]}]
    place XS$own $range $x $y $flip
    set strips [lmap s [at $range strips] {expr {$x + $side * $s}}]
    set d [expr {$side * $drop_t}]
    wire metal2 $d $tap_track $y
    strap metal2 [expr {$side > 0 ? -$tp_x : $tp_x}] $d $tap_track
    strap metal2 $d [lindex $strips 0] $y
    via1 [lindex $strips 0] $y
    set ring [expr {$x + $side * [at $range side]}]
    rect metal1 [lindex $strips 2] [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
    rect metal1 [expr {$ring - 0.115}] $vss_y [expr {$ring + 0.115}] $y
    set bottom [expr {$y + [at $range bottom]}]
    foreach k {0 1} net {FAST DCMB} line [list $fast_y $dcmb_y] {
        set f [expr {([lindex $strips $k] + [lindex $strips [expr {$k + 1}]]) / 2.0}]
        pad_via $f $bottom
        wire metal2 $f $line $bottom
        via2 $f $line
        lappend gates($net) $f
    }

    # second-tap switch of the other load, drain under its TP2 or TM2: T DCMB VSS
    set end $ends($other)
    set x [expr {$end + $side * ([lindex [at $tap2 strips] 1] - [lindex [at $tap2 strips] 0]) / 2.0}]
    set y [expr {$band_top - [at $tap2 high]}]
    place XS2$other $tap2 $x $y $flip
    set strips [lmap s [at $tap2 strips] {expr {$x + $side * $s}}]
    rect metal3 [expr {$end - 0.2}] $y [expr {$end + 0.2}] $tap2_y($other)
    via1 $end $y
    via2 $end $y
    set ring [expr {$x + $side * [at $tap2 side]}]
    rect metal1 [lindex $strips 1] [expr {$y - 0.2}] $ring [expr {$y + 0.2}]
    rect metal1 [expr {$ring - 0.115}] $vss_y [expr {$ring + 0.115}] -$ring_y
    set bottom [expr {$y + [at $tap2 bottom]}]
    set top [expr {$y + [at $tap2 top]}]
    pad_via $x $bottom
    rect metal1 [expr {$x - 0.185}] [expr {$top - 0.115}] [expr {$x + 0.185}] [expr {$top + 0.115}]
    wire metal2 $x $dcmb_y $bottom
    via2 $x $dcmb_y
    lappend gates(DCMB) $x
    return [list XH$own XS$own XS2$other]
}

set gates(OUT) {}
set gates(FAST) {}
set gates(DCMB) {}
set right [band 1]
set left [band -1]

# the two bands are mirror images
foreach a $right b $left {
    check {
        lassign [dict get $placed $a] cell_a xa ya orient_a
        lassign [dict get $placed $b] cell_b xb yb orient_b
        if {$cell_a ne $cell_b || abs($xa + $xb) > 1e-6 || abs($ya - $yb) > 1e-6 || $orient_b ne "h"} {
            error "$a and $b are not drawn alike"
        }
    }
}

# second taps to the first narrow units, on metal 3 between the rows
foreach net {P M} chain [list $narrow_p $narrow_m] {
    set x [lindex $chain 0]
    set end $ends($net)
    rect metal3 [expr {min($x, $end) - 0.2}] [expr {$b_track - 0.2}] [expr {max($x, $end) + 0.2}] [expr {$b_track + 0.2}]
    rect metal3 [expr {$x - 0.2}] $nhead_y [expr {$x + 0.2}] [expr {$b_track + 0.2}]
    via1 $x $nhead_y
    via2 $x $nhead_y
}

# range inverter at the far left, VDD brought down on metal 3 from the tail
set inv_x [expr {-$block_x + 1.6}]
set yp [expr {$band_top - [at $invp high]}]
set yn [expr {$yp - [at $invp high] - 1.0 - [at $invn high]}]
place XINVP $invp $inv_x $yp
place XINVN $invn $inv_x $yn
set vdd_x [expr {$inv_x - [at $invp side]}]
foreach cell [list $invp $invn] y [list $yp $yn] {
    set strips [lmap s [at $cell strips] {expr {$inv_x + $s}}]
    set ring [expr {$inv_x - [at $cell side]}]
    rect metal1 $ring [expr {$y - 0.15}] [lindex $strips 0] [expr {$y + 0.15}]
    via1 [lindex $strips 1] $y
}
set vss_x [expr {$inv_x - [at $invn side]}]
rect metal1 [expr {$vss_x - 0.115}] $vss_y [expr {$vss_x + 0.115}] $yn
set drain_x [expr {$inv_x + [lindex [at $invn strips] 1]}]
wire metal2 $drain_x $dcmb_y $yp
via2 $drain_x $dcmb_y
lappend gates(DCMB) $drain_x
set dcm_top [expr {$yp + [at $invp bottom]}]
set dcm_bottom [expr {$yn + [at $invn top]}]
rect metal1 [expr {$inv_x - 0.115}] $dcm_bottom [expr {$inv_x + 0.115}] $dcm_top
via1 $vdd_x $yp
via2 $vdd_x $yp
rect metal3 [expr {$vdd_x - 0.2}] $yp [expr {$vdd_x + 0.2}] $vdd_y
via2 $vdd_x $vdd_y
strap metal2 $vdd_x -$outer $vdd_y

# control lines on metal 3 under the switches and across the narrow loads
set edge [expr {$block_x - 0.4}]
foreach net {OUT FAST DCMB} y [list $out_y $fast_y $dcmb_y] {
    set xs [lsort -real $gates($net)]
    set right_end [expr {$net eq "DCMB" ? [lindex $xs end] : $edge}]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {$right_end + 0.2}] [expr {$y + 0.2}]
}
foreach y [list $hys1_y $hys0_y] x [list $leg_1 $leg_0] {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$edge + 0.2}] [expr {$y + 0.2}]
}

# ports
pin VDD metal2 0 $top_y
pin VSS metal1 [expr {$narrow_units * $narrow_pitch + 3.0}] $vss_y
pin INP metal2 [expr {$inp_left + 0.295}] $pair_y
pin INM metal3 $inm_x [expr {$pair_y + $pair_row - 1.5}]
pin PB1 metal1 0 $pb1_y
pin FAST metal3 $edge $fast_y
pin DCM metal1 $inv_x [expr {($dcm_top + $dcm_bottom) / 2.0}]
pin HYS1 metal3 $edge $hys1_y
pin HYS0 metal3 $edge $hys0_y
pin OUT metal3 $edge $out_y
pin OP metal2 $op_x [expr {$head_y + 1.0}]
pin OM metal2 $om_x [expr {$head_y + 1.0}]

file mkdir build/layout
gds write $gds
quit -noprompt
