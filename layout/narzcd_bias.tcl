# device sizes
set unit_w 2
set unit_l 4
set switch_w 1
set switch_l 0.5
set invn_w 0.5
set invp_w 1
set inv_l 0.5
set diode_w {9.7 9.7 10}
set diode_l 1

# mirror array, top row first, one letter a unit
# R reference, A/a pb1 fast/low, B/b pb2, C/c pb3, d dummy (each row also gets one at both ends)
set rows {
    ABCbACBaCBd
    CaBACcbABaA
    BARRRRRRRRB
    CBRRRRRRRCA
    ACRRRRRRRBC
    BRRRRRRRRAB
    AaBAbCCABaC
    dACaBCAbCBA
}
array set leg {R IBIAS A PB1F a PB1L B PB2F b PB2L C PB3F c PB3L}
set tracks {VSS IBIAS PB1F PB1L PB2F PB2L PB3F PB3L}

# switch column, bottom row first: source, gate, drain
set switches {
    {PB1F FAST PB1}
    {PB1L FASTB PB1}
    {PB2F FAST PB2}
    {PB2L FASTB PB2}
    {PB3F FAST PB3}
    {PB3L FASTB PB3}
    {VSS FAST FASTB}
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

# device cells and their diffusion, contact and gate pad positions
proc device {type w l topc} {
    global shape
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf 1 guard 0 topc $topc botc [expr {1 - $topc}]]
    units microns
    set diff [string index $type 0]diff
    load $cell
    set geometry {}
    foreach {key layer} [list diff $diff contacts ${diff}c pad polycont] {
        box values -100um -100um 100um 100um
        select area $layer
        dict set geometry $key [select bbox]
        select clear
    }
    lassign [dict get $geometry diff] x1 y1 x2 y2
    lassign [dict get $geometry contacts] cx1 - cx2
    lassign [dict get $geometry pad] px1 py1 px2 py2
    set shape($cell) [dict create left $x1 right $x2 bottom $y1 top $y2 \
        middle [expr {($y1 + $y2) / 2}] drain [expr {$cx1 + 0.085}] \
        source [expr {$cx2 - 0.085}] gate [expr {($py1 + $py2) / 2}]]
    return $cell
}

proc at {cell key} {
    global shape
    return [dict get $shape($cell) $key]
}

set unit [device nfet $unit_w $unit_l 0]
set switch [device nfet $switch_w $switch_l 0]
set invn [device nfet $invn_w $inv_l 0]
set invp [device pfet $invp_w $inv_l 1]
set diodes [lmap w $diode_w {device pfet $w $diode_l 1}]

load narzcd_bias

# array grid
set pitch_x [expr {[at $unit right] - [at $unit left] + 0.6}]
set track_base [expr {[at $unit top] + 1.0}]
set track_pitch 0.6
set rail_low [expr {[at $unit gate] - 0.285}]
set rail_high [expr {[at $unit gate] + 0.115}]
set pitch_y [expr {ceil(($track_base + 7 * $track_pitch + 0.18 - $rail_low + 0.3) * 10) / 10.0}]
set nrows [llength $rows]
set row_end [expr {([string length [lindex $rows 0]] + 1) * $pitch_x + [at $unit right] + 0.3}]

# vertical buses beside the array, then the switch column, then the pmos well
set bus_x {}
foreach net $tracks {
    set x($net) [expr {[at $unit left] - 1.2 - 0.9 * [llength $bus_x]}]
    lappend bus_x $x($net)
}
set switch_x [expr {$x(PB3L) - 2.0}]
set x(FASTB) [expr {$switch_x - 2.0}]
set x(FAST) [expr {$x(FASTB) - 1.5}]
set well_pitch 2.6
foreach net {PB1 PB2 PB3} k {3 2 1} {
    set x($net) [expr {$x(FAST) - $k * $well_pitch}]
}
set tap_start [expr {$switch_x - 1.5}]

# mirror rows
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [expr {($nrows - 1 - $r) * $pitch_y}]
    set top [expr {$y0 + [at $unit top]}]
    set gate [expr {$y0 + [at $unit gate]}]
    set tap_y [expr {$top + 0.435}]
    foreach net $tracks k {0 1 2 3 4 5 6 7} {
        set track($net) [expr {$y0 + $track_base + $k * $track_pitch}]
    }
    set used {VSS IBIAS}
    set slots d[lindex $rows $r]d
    for {set j 0} {$j < [string length $slots]} {incr j} {
        set ch [string index $slots $j]
        set xc [expr {$j * $pitch_x}]
        place $unit $xc $y0
        set drain [expr {$xc + [at $unit drain]}]
        set source [expr {$xc + [at $unit source]}]
        if {$ch eq "d"} {
            rect m1 [expr {$drain - 0.115}] [expr {$gate - 0.115}] [expr {$source + 0.115}] $top
            set stubs [list $xc VSS]
        } else {
            rect m1 [expr {$xc - $pitch_x / 2}] [expr {$y0 + $rail_low}] \
                [expr {$xc + $pitch_x / 2}] [expr {$y0 + $rail_high}]
            contact via1 $xc [expr {$gate - 0.085}]
            set stubs [list $drain $leg($ch) $source VSS]
            lappend used $leg($ch)
        }
        foreach {xs net} $stubs {
            rect m1 [expr {$xs - 0.13}] [expr {$top - 0.3}] [expr {$xs + 0.13}] $track($net)
            contact via1 $xs $track($net)
            if {$net eq "VSS"} {contact mcon $xs $tap_y}
        }
    }

    # substrate tap, tracks and gate strap
    kit subconn $tap_start [expr {$tap_y - 0.085}] $row_end [expr {$tap_y + 0.085}]
    foreach net $tracks {
        if {$net ni $used} continue
        rect m2 [expr {$x($net) - 0.2}] [expr {$track($net) - 0.18}] $row_end [expr {$track($net) + 0.18}]
        contact via2 $x($net) $track($net)
        lappend reach($net) $track($net)
    }
    rect m2 [expr {$x(IBIAS) - 0.2}] [expr {$y0 + $rail_low}] $row_end [expr {$y0 + $rail_high}]
    contact via2 $x(IBIAS) [expr {$gate - 0.085}]
    lappend reach(IBIAS) [expr {$gate - 0.085}]
}

# range switches and inverter nmos, one a row
foreach wires $switches r {0 1 2 3 4 5 6} {
    lassign $wires source gate drain
    set cell [expr {$r == 6 ? $invn : $switch}]
    set y [expr {$r * $pitch_y + [at $unit top] - [at $cell top]}]
    place $cell $switch_x $y
    set middle [expr {$y + [at $cell middle]}]
    set xs [expr {$switch_x + [at $cell source]}]
    rect m1 [expr {$xs - 0.115}] [expr {$middle - 0.13}] $x($source) [expr {$middle + 0.13}]
    contact via1 $x($source) $middle
    contact via2 $x($source) $middle
    lappend reach($source) $middle
    foreach {xt yt net} [list [expr {$switch_x + [at $cell drain]}] $middle $drain \
            $switch_x [expr {$y + [at $cell gate]}] $gate] {
        contact via1 $xt $yt
        rect m2 [expr {$x($net) - 0.2}] [expr {$yt - 0.18}] [expr {$xt + 0.13}] [expr {$yt + 0.18}]
        contact via2 $x($net) $yt
        lappend reach($net) $yt
    }
}

# pmos diodes and inverter pmos, sources on a vdd rail with the well tap under it
set base [expr {6 * $pitch_y + [at $unit top] + 2.6}]
set rail [expr {$base - 0.55}]
set well_top $base
foreach cell [list {*}$diodes $invp] net {PB1 PB2 PB3 FAST} {
    set xd $x($net)
    set y [expr {$base - [at $cell bottom]}]
    place $cell $xd $y
    set pad [expr {$y + [at $cell gate]}]
    set xs [expr {$xd + [at $cell source]}]
    rect m1 [expr {$xs - 0.115}] [expr {$rail - 0.2}] [expr {$xs + 0.115}] [expr {$base + 0.2}]
    if {$net ne "FAST"} {
        rect m1 [expr {$xd + [at $cell drain] - 0.115}] [expr {$y + [at $cell top] - 0.3}] \
            $xd [expr {$pad + 0.115}]
    }
    contact via1 $xd $pad
    contact via2 $xd $pad
    lappend reach($net) $pad
    set well_top [expr {max($well_top, $pad + 0.6)}]
}
set xd [expr {$x(FAST) + [at $invp drain]}]
set yd [expr {$base - [at $invp bottom] + [at $invp middle]}]
contact via1 $xd $yd
rect m2 $xd [expr {$yd - 0.18}] [expr {$x(FASTB) + 0.2}] [expr {$yd + 0.18}]
contact via2 $x(FASTB) $yd
lappend reach(FASTB) $yd

set well_left [expr {$x(PB1) + [at [lindex $diodes 0] left] - 0.5}]
set well_right [expr {$x(FAST) + [at $invp right] + 0.5}]
kit nwell $well_left $rail $well_right $well_top
kit mcon [expr {$well_left + 0.4}] [expr {$rail - 0.085}] [expr {$well_right - 0.4}] [expr {$rail + 0.085}]
rect m1 $well_left [expr {$rail - 0.2}] $well_right [expr {$rail + 0.2}]

# vertical lines on metal 3
foreach net [array names reach] {
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$x($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
        [expr {$x($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# ports, placed clear of contacts
box values {*}[lmap v [list [expr {$well_left + 0.2}] $rail] {format %.3fum $v}] \
    {*}[lmap v [list [expr {$well_left + 0.2}] $rail] {format %.3fum $v}]
label VDD c m1
foreach net {VSS IBIAS FAST PB1 PB2 PB3} {
    set ys [lsort -real $reach($net)]
    set y [format %.3fum [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]]
    set xl [format %.3fum $x($net)]
    box values $xl $y $xl $y
    label $net c m3
}

file mkdir build/layout
gds write build/layout/narzcd_bias.gds
quit -noprompt
