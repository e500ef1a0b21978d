# device sizes
set unit_w 2
set unit_l 4
set unit_nf 1
set switch_w 1
set switch_l 0.5
set switch_nf 1
set invn_w 0.5
set invp_w 1
set inv_l 0.5
set inv_nf 1
set pullup_w 1
set pullup_l 0.5
set pullup_nf 1
set diode_w {9.7 9.7 10}
set diode_l 1
set diode_nf 1

# mirror array, top row first, one letter a unit
# R reference, A/a/E pb1 fast/low/discontinuous, B/b pb2, C/c pb3, S/T pb3 discontinuous
# stack with S on VSS, d dummy (every row also gets one at each end)
set rows {
    CABCBaCBAB
    ABCAEBCABC
    CaRRRRRRaC
    AbRRRRRRbA
    RRRScATRRR
    AbRRRRRRbA
    BaRRRRRRaB
    CBACBEACBA
    BABCaCCBAC
}

# drain and source of each letter, and the matched legs
set units {
    R {IBIAS VSS} A {PB1F VSS} a {PB1L VSS} E {PB1D VSS} B {PB2F VSS} b {PB2L VSS}
    C {PB3F VSS} c {PB3L VSS} S {PB3S VSS} T {PB3D PB3S}
}
set legs {A a E B b C c ST}

# the reference drains onto its gate strap and PB3S stays inside its row
set tracks {VSS PB1F PB1L PB1D PB2F PB2L PB3F PB3L PB3S PB3D}
set buses {VSS IBIAS PB1F PB1L PB1D PB2F PB2L PB3F PB3L PB3D}

# switch column, bottom first: source, then device, gate and drain from the array outwards
# A pair's DCMB switch joins its range switch on metal 1. The inverters take upper
# places, where the VSS link clears the gate strap.
set switches {
    {PB1F switch DCMB {} switch FAST PB1}
    {VSS invn FAST FASTB}
    {PB1L switch DCMB {} switch FASTB PB1}
    {VSS invn DCM DCMB}
    {PB1D switch DCM PB1}
    {PB2F switch DCMB {} switch FAST PB2}
    {PB2L switch DCMB {} switch FASTB PB2}
    {PB3F switch DCMB {} switch FAST PB3}
    {PB3L switch DCMB {} switch FASTB PB3}
    {PB3D switch DCM PB3}
}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# the kit's contact procedures read the box in internal units
proc kit {name x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    units internal
    sky130::${name}_draw
    units microns
}

proc contact {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14} $kind]
    kit $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# device cells, measured for their diffusion, contact columns and gate pads
proc device {type w l nf topc} {
    global shape
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}]]
    units microns
    load $cell
    set bounds {}
    foreach layer [list [string index $type 0]diff [string index $type 0]diffc polycont] {
        box values -100um -100um 100um 100um
        select area $layer
        lappend bounds [select bbox]
        select clear
    }
    lassign $bounds diff contacts pads
    set first [expr {[lindex $contacts 0] + 0.085}]
    set step [expr {([lindex $contacts 2] - 0.085 - $first) / $nf}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend [expr {$k % 2 ? "sources" : "drains"}] [expr {$first + $k * $step}]
    }
    set shape($cell) [dict create left [lindex $diff 0] right [lindex $diff 2] \
        bottom [lindex $diff 1] top [lindex $diff 3] \
        middle [expr {([lindex $diff 1] + [lindex $diff 3]) / 2}] \
        gate [expr {([lindex $pads 1] + [lindex $pads 3]) / 2}] \
        drains $drains sources $sources]
    return $cell
}

proc at {cell key {offset 0}} {
    global shape
    return [lmap v [dict get $shape($cell) $key] {expr {$v + $offset}}]
}

# one metal 1 bar over every gate pad of a device
proc gate_bar {cell x y} {
    set contacts [concat [at $cell drains $x] [at $cell sources $x]]
    set pad [at $cell gate $y]
    rect m1 [expr {[tcl::mathfunc::min {*}$contacts] - 0.115}] [expr {$pad - 0.115}] \
        [expr {[tcl::mathfunc::max {*}$contacts] + 0.115}] [expr {$pad + 0.115}]
    return $pad
}

# nets on a row's tracks, in track order
proc row_nets {row} {
    global units tracks
    set nets VSS
    foreach letter [split $row ""] {
        if {$letter ne "d"} {lappend nets {*}[dict get $units $letter]}
    }
    return [lmap net $tracks {if {$net ni $nets} continue; set net}]
}

# unit count and centroid in um of the units with any of the letters
proc centroid {letters} {
    global rows pitch_x pitch_y
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set level [llength $rows]
    foreach row $rows {
        incr level -1
        for {set j 0} {$j < [string length $row]} {incr j} {
            if {[string first [string index $row $j] $letters] < 0} continue
            incr count
            set sum_x [expr {$sum_x + ($j + 1) * $pitch_x}]
            set sum_y [expr {$sum_y + $level * $pitch_y}]
        }
    }
    if {$count == 0} {error "no units drawn for $letters"}
    return [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# In an axis where the reference centroid falls between units, a leg may sit up to half a
# unit pitch over its unit count off it, since an odd count can't do better. Where it falls
# on a unit, the leg must meet it to the grid.
proc check_legs {} {
    global legs pitch_x pitch_y
    set grid 0.005
    set pitch(x) $pitch_x
    set pitch(y) $pitch_y
    lassign [centroid R] count reference(x) reference(y)
    foreach letters $legs {
        lassign [centroid $letters] count centre(x) centre(y)
        set report [format "leg %-2s %2d units:" $letters $count]
        foreach axis {x y} {
            set offset [expr {$centre($axis) - $reference($axis)}]
            if {abs($offset) < 1e-9} {set offset 0.0}
            set position [expr {$reference($axis) / $pitch($axis)}]
            if {abs($position - round($position)) * $pitch($axis) < $grid / 2} {
                set limit [expr {$grid / 2}]
            } else {
                set limit [expr {$pitch($axis) / (2.0 * $count)}]
            }
            if {abs($offset) > $limit + 1e-6} {
                error [format "leg %s is %.4f um off the reference centroid in %s, more than %.4f um" \
                    $letters $offset $axis $limit]
            }
            append report [format " d%s %.4f um (limit %.4f)" $axis $offset $limit]
        }
        puts $report
    }
}

set unit [device nfet $unit_w $unit_l $unit_nf 0]
set switch [device nfet $switch_w $switch_l $switch_nf 0]
set invn [device nfet $invn_w $inv_l $inv_nf 0]
set invp [device pfet $invp_w $inv_l $inv_nf 1]
set pullup [device pfet $pullup_w $pullup_l $pullup_nf 1]
set diodes [lmap w $diode_w {device pfet $w $diode_l $diode_nf 1}]

# array grid
set pitch_x [expr {[at $unit right] - [at $unit left] + 0.6}]
set track_base [expr {[at $unit top] + 1.0}]
set track_pitch 0.6
set rail_low [expr {[at $unit gate] - 0.285}]
set rail_high [expr {[at $unit gate] + 0.115}]
set most [tcl::mathfunc::max {*}[lmap row $rows {llength [row_nets $row]}]]
set pitch_y [expr {ceil(($track_base + ($most - 1) * $track_pitch + 0.18 - $rail_low + 0.3) * 10) / 10.0}]
set nrows [llength $rows]
set row_end [expr {([string length [lindex $rows 0]] + 1) * $pitch_x + [at $unit right] + 0.3}]

# A script error leaves Magic's exit status at 0, so a failed check exits 1 to stop the build.
if {[catch check_legs message]} {
    puts stderr "narzcd_bias: $message"
    exit 1
}

load narzcd_bias

# metal 3 lines: buses beside the array, the switch columns with DCMB between them,
# then the control lines under the inverter pmos and the diodes
foreach net $buses {
    set line($net) [expr {[at $unit left] - 1.2 - 0.9 * [lsearch $buses $net]}]
}
set inner_x [expr {$line([lindex $buses end]) - 2.0}]
set line(DCMB) [expr {$inner_x - 1.0}]
set outer_x [expr {$inner_x - 2.0}]
set tap_start [expr {$outer_x - 1.0}]
set line(DCM) [expr {$tap_start - 1.3 - [at $invp right]}]
set line(FASTB) [expr {$line(DCM) - 1.2}]
set line(FAST) [expr {$line(FASTB) - 1.0 - [at $invp right]}]
set edge [expr {$line(FAST) + [at $invp left]}]
foreach net {PB3 PB2} cell [lrange [lreverse $diodes] 0 1] {
    set line($net) [expr {$edge - 1.0 - [at $cell right]}]
    set edge [expr {$line($net) + [at $cell left]}]
}
set pullup_x [expr {$edge - 1.0 - [at $pullup right]}]
set edge [expr {$pullup_x + [at $pullup left]}]
set line(PB1) [expr {$edge - 1.0 - [at [lindex $diodes 0] right]}]

# mirror rows
for {set r 0} {$r < $nrows} {incr r} {
    set row [lindex $rows $r]
    set y0 [expr {($nrows - 1 - $r) * $pitch_y}]
    set top [expr {$y0 + [at $unit top]}]
    set bottom [expr {$y0 + [at $unit bottom]}]
    set gate [expr {$y0 + [at $unit gate]}]
    set tap_y [expr {$top + 0.435}]
    set nets [row_nets $row]
    foreach net $nets {
        set track($net) [expr {$y0 + $track_base + [lsearch $nets $net] * $track_pitch}]
    }
    set local {}
    set slots d${row}d
    for {set j 0} {$j < [string length $slots]} {incr j} {
        set letter [string index $slots $j]
        set xc [expr {$j * $pitch_x}]
        place $unit $xc $y0
        set drains [at $unit drains $xc]
        set sources [at $unit sources $xc]
        if {$letter eq "d"} {
            rect m1 [expr {[lindex $drains 0] - 0.115}] [expr {$gate - 0.115}] \
                [expr {[tcl::mathfunc::max {*}$drains {*}$sources] + 0.115}] $top
            set stubs [list $xc VSS]
        } else {
            rect m1 [expr {$xc - $pitch_x / 2}] [expr {$y0 + $rail_low}] \
                [expr {$xc + $pitch_x / 2}] [expr {$y0 + $rail_high}]
            contact via1 $xc [expr {$gate - 0.085}]
            lassign [dict get $units $letter] drain source
            set stubs [concat {*}[lmap xs $sources {list $xs $source}]]
            foreach xd $drains {
                if {$drain eq "IBIAS"} {
                    rect m1 [expr {$xd - 0.115}] [expr {$y0 + $rail_high}] \
                        [expr {$xd + 0.115}] [expr {$bottom + 0.1}]
                } else {
                    lappend stubs $xd $drain
                }
            }
        }
        foreach {xs net} $stubs {
            rect m1 [expr {$xs - 0.13}] [expr {$top - 0.3}] [expr {$xs + 0.13}] $track($net)
            contact via1 $xs $track($net)
            if {$net eq "VSS"} {contact mcon $xs $tap_y}
            if {![info exists line($net)]} {dict lappend local $net $xs}
        }
    }

    # substrate tap, tracks and gate strap
    kit subconn $tap_start [expr {$tap_y - 0.085}] $row_end [expr {$tap_y + 0.085}]
    foreach net $nets {
        if {[dict exists $local $net]} {
            set xs [dict get $local $net]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$track($net) - 0.18}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$track($net) + 0.18}]
            continue
        }
        rect m2 [expr {$line($net) - 0.2}] [expr {$track($net) - 0.18}] $row_end [expr {$track($net) + 0.18}]
        contact via2 $line($net) $track($net)
        lappend reach($net) $track($net)
    }
    rect m2 [expr {$line(IBIAS) - 0.2}] [expr {$y0 + $rail_low}] $row_end [expr {$y0 + $rail_high}]
    contact via2 $line(IBIAS) [expr {$gate - 0.085}]
    lappend reach(IBIAS) [expr {$gate - 0.085}]
}

# range switches and inverter nmos, two to a row below its tap
# sources leave above the diffusion on metal 1, drains at mid height on metal 2
set lower 2.2
set highest 0
foreach entry $switches {
    set k [lsearch -exact $switches $entry]
    set top [expr {($k / 2 + 1) * $pitch_y + [at $unit top] - ($k % 2 ? 0 : $lower)}]
    set highest [expr {max($highest, $top)}]
    set x $inner_x
    foreach {kind gate drain} [lrange $entry 1 end] {
        set cell [set $kind]
        set y [expr {$top - [at $cell top]}]
        place $cell $x $y
        set middle [expr {$y + [at $cell middle]}]
        set sources [at $cell sources $x]
        set drains [at $cell drains $x]
        if {$x == $inner_x} {
            set source [lindex $entry 0]
            set link [expr {$top + 0.28}]
            foreach xs $sources {
                rect m1 [expr {$xs - 0.115}] $middle [expr {$xs + 0.115}] [expr {$link + 0.13}]
            }
            rect m1 [expr {[lindex $sources 0] - 0.115}] [expr {$link - 0.13}] \
                $line($source) [expr {$link + 0.13}]
            contact via1 $line($source) $link
            contact via2 $line($source) $link
            lappend reach($source) $link
        } else {
            rect m1 [expr {[lindex $sources end] - 0.115}] [expr {$middle - 0.13}] \
                [expr {$inner_drain + 0.115}] [expr {$middle + 0.13}]
        }
        set bar [gate_bar $cell $x $y]
        set pad [expr {$bar - 0.2}]
        rect m1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $bar
        contact via1 $x $pad
        set wires [list $x $pad $gate]
        if {$drain ne ""} {
            foreach xd $drains {
                contact via1 $xd $middle
            }
            lappend wires [lindex $drains end] $middle $drain
        }
        foreach {xt yt net} $wires {
            rect m2 [expr {$line($net) - 0.2}] [expr {$yt - 0.18}] [expr {$xt + 0.13}] [expr {$yt + 0.18}]
            contact via2 $line($net) $yt
            lappend reach($net) $yt
        }
        set inner_drain [lindex $drains 0]
        set x $outer_x
    }
}

# pmos diodes and inverter pmos, sources down to a vdd rail over the well tap
set base [expr {$highest + 1.0}]
set rail [expr {$base - 0.55}]
set well_top $base
foreach cell [list {*}$diodes $invp $invp] net {PB1 PB2 PB3 FAST DCM} {
    set xd $line($net)
    set y [expr {$base - [at $cell bottom]}]
    place $cell $xd $y
    foreach xs [at $cell sources $xd] {
        rect m1 [expr {$xs - 0.115}] [expr {$rail - 0.2}] [expr {$xs + 0.115}] [expr {$base + 0.2}]
    }
    set pad [gate_bar $cell $xd $y]
    if {[string match PB* $net]} {
        foreach xs [at $cell drains $xd] {
            rect m1 [expr {$xs - 0.115}] [expr {$y + [at $cell top] - 0.3}] [expr {$xs + 0.115}] $pad
        }
    } else {
        set output [dict get {FAST FASTB DCM DCMB} $net]
        set drains [at $cell drains $xd]
        set yd [expr {$y + [at $cell middle]}]
        foreach xs $drains {
            contact via1 $xs $yd
        }
        rect m2 [expr {[lindex $drains 0] - 0.13}] [expr {$yd - 0.18}] \
            [expr {$line($output) + 0.2}] [expr {$yd + 0.18}]
        contact via2 $line($output) $yd
        lappend reach($output) $yd
    }
    contact via1 $xd $pad
    contact via2 $xd $pad
    lappend reach($net) $pad
    set well_top [expr {max($well_top, $pad + 0.6)}]
}

# pb2 pull-up left of XD2, its drain strapped to the diode's drain
# The gate wire rises above the inverter pads before it turns towards the DCMB line.
set y [expr {$base - [at $pullup bottom]}]
place $pullup $pullup_x $y
foreach xs [at $pullup drains $pullup_x] {
    rect m1 [expr {$xs - 0.115}] [expr {$rail - 0.2}] [expr {$xs + 0.115}] [expr {$base + 0.2}]
}
set middle [expr {$y + [at $pullup middle]}]
rect m1 [expr {[lindex [at $pullup sources $pullup_x] 0] - 0.115}] [expr {$middle - 0.13}] \
    [expr {[lindex [at [lindex $diodes 1] drains $line(PB2)] 0] + 0.115}] [expr {$middle + 0.13}]
set pad [gate_bar $pullup $pullup_x $y]
set cross [expr {$base + 2.5}]
contact via1 $pullup_x $pad
rect m2 [expr {$pullup_x - 0.13}] $pad [expr {$pullup_x + 0.13}] $cross
rect m2 [expr {$pullup_x - 0.13}] [expr {$cross - 0.18}] [expr {$line(DCMB) + 0.2}] [expr {$cross + 0.18}]
contact via2 $line(DCMB) $cross
lappend reach(DCMB) $cross

set well_left [expr {$line(PB1) + [at [lindex $diodes 0] left] - 0.5}]
set well_right [expr {$line(DCM) + [at $invp right] + 0.5}]
kit nwell $well_left $rail $well_right $well_top
kit mcon [expr {$well_left + 0.4}] [expr {$rail - 0.085}] [expr {$well_right - 0.4}] [expr {$rail + 0.085}]
rect m1 $well_left [expr {$rail - 0.2}] $well_right [expr {$rail + 0.2}]

# metal 3 lines
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$line($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$line($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ports, placed clear of contacts
proc port_label {net layer x y} {
    set point [list [format %.3fum $x] [format %.3fum $y]]
    box values {*}$point {*}$point
    label $net c $layer
}
port_label VDD m1 [expr {$well_left + 0.2}] $rail
foreach net {VSS IBIAS FAST DCM PB1 PB2 PB3} {
    set ys [lsort -real $reach($net)]
    port_label $net m3 $line($net) [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
}

file mkdir build/layout
gds write build/layout/narzcd_bias.gds
quit -noprompt
