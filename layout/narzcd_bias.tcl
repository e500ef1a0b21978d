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
set diode_w {9.7 9.7 10}
set diode_l 1
set diode_nf 1

# mirror array, top row first, one letter a unit
# R reference, A/a pb1 fast/low, B/b pb2, C/c pb3, d dummy (every row also gets one at each end)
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

# switch column, bottom row first: device, source, gate, drain
set switches {
    {switch PB1F FAST PB1}
    {switch PB1L FASTB PB1}
    {switch PB2F FAST PB2}
    {switch PB2L FASTB PB2}
    {switch PB3F FAST PB3}
    {switch PB3L FASTB PB3}
    {invn VSS FAST FASTB}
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

set unit [device nfet $unit_w $unit_l $unit_nf 0]
set switch [device nfet $switch_w $switch_l $switch_nf 0]
set invn [device nfet $invn_w $inv_l $inv_nf 0]
set invp [device pfet $invp_w $inv_l $inv_nf 1]
set diodes [lmap w $diode_w {device pfet $w $diode_l $diode_nf 1}]

load narzcd_bias

# array grid
set pitch_x [expr {[at $unit right] - [at $unit left] + 0.6}]
set track_base [expr {[at $unit top] + 1.0}]
set track_pitch 0.6
set rail_low [expr {[at $unit gate] - 0.285}]
set rail_high [expr {[at $unit gate] + 0.115}]
set pitch_y [expr {ceil(($track_base + ([llength $tracks] - 1) * $track_pitch + 0.18 - $rail_low + 0.3) * 10) / 10.0}]
set nrows [llength $rows]
set row_end [expr {([string length [lindex $rows 0]] + 1) * $pitch_x + [at $unit right] + 0.3}]

# metal 3 lines: buses beside the array, then the switch column, then the pmos well
foreach net $tracks {
    set line($net) [expr {[at $unit left] - 1.2 - 0.9 * [lsearch $tracks $net]}]
}
set switch_x [expr {$line(PB3L) - 2.0}]
set line(FASTB) [expr {$switch_x - 2.0}]
set line(FAST) [expr {$line(FASTB) - 1.5 - [at $invp right]}]
set edge [expr {$line(FAST) + [at $invp left]}]
foreach net {PB3 PB2 PB1} cell [lreverse $diodes] {
    set line($net) [expr {$edge - 1.0 - [at $cell right]}]
    set edge [expr {$line($net) + [at $cell left]}]
}
set tap_start [expr {$switch_x - 1.5}]

# mirror rows
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [expr {($nrows - 1 - $r) * $pitch_y}]
    set top [expr {$y0 + [at $unit top]}]
    set gate [expr {$y0 + [at $unit gate]}]
    set tap_y [expr {$top + 0.435}]
    foreach net $tracks {
        set track($net) [expr {$y0 + $track_base + [lsearch $tracks $net] * $track_pitch}]
    }
    set used {VSS IBIAS}
    set slots d[lindex $rows $r]d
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
            set stubs [concat {*}[lmap xs $drains {list $xs $leg($letter)}] {*}[lmap xs $sources {list $xs VSS}]]
            lappend used $leg($letter)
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
        rect m2 [expr {$line($net) - 0.2}] [expr {$track($net) - 0.18}] $row_end [expr {$track($net) + 0.18}]
        contact via2 $line($net) $track($net)
        lappend reach($net) $track($net)
    }
    rect m2 [expr {$line(IBIAS) - 0.2}] [expr {$y0 + $rail_low}] $row_end [expr {$y0 + $rail_high}]
    contact via2 $line(IBIAS) [expr {$gate - 0.085}]
    lappend reach(IBIAS) [expr {$gate - 0.085}]
}

# range switches and inverter nmos, one a row
# sources leave above the diffusion on metal 1, drains at mid height on metal 2
foreach wires $switches {
    lassign $wires kind source gate drain
    set cell [set $kind]
    set y [expr {[lsearch $switches $wires] * $pitch_y + [at $unit top] - [at $cell top]}]
    place $cell $switch_x $y
    set top [expr {$y + [at $cell top]}]
    set middle [expr {$y + [at $cell middle]}]
    set link [expr {$top + 0.28}]
    set sources [at $cell sources $switch_x]
    foreach xs $sources {
        rect m1 [expr {$xs - 0.115}] $middle [expr {$xs + 0.115}] [expr {$link + 0.13}]
    }
    rect m1 [expr {[lindex $sources 0] - 0.115}] [expr {$link - 0.13}] $line($source) [expr {$link + 0.13}]
    contact via1 $line($source) $link
    contact via2 $line($source) $link
    lappend reach($source) $link
    set drains [at $cell drains $switch_x]
    foreach xd $drains {
        contact via1 $xd $middle
    }
    set bar [gate_bar $cell $switch_x $y]
    set pad [expr {$bar - 0.2}]
    rect m1 [expr {$switch_x - 0.13}] $pad [expr {$switch_x + 0.13}] $bar
    contact via1 $switch_x $pad
    foreach {xt yt net} [list [lindex $drains end] $middle $drain $switch_x $pad $gate] {
        rect m2 [expr {$line($net) - 0.2}] [expr {$yt - 0.18}] [expr {$xt + 0.13}] [expr {$yt + 0.18}]
        contact via2 $line($net) $yt
        lappend reach($net) $yt
    }
}

# pmos diodes and inverter pmos, sources down to a vdd rail over the well tap
set base [expr {([llength $switches] - 1) * $pitch_y + [at $unit top] + 2.6}]
set rail [expr {$base - 0.55}]
set well_top $base
foreach cell [list {*}$diodes $invp] net {PB1 PB2 PB3 FAST} {
    set xd $line($net)
    set y [expr {$base - [at $cell bottom]}]
    place $cell $xd $y
    foreach xs [at $cell sources $xd] {
        rect m1 [expr {$xs - 0.115}] [expr {$rail - 0.2}] [expr {$xs + 0.115}] [expr {$base + 0.2}]
    }
    set pad [gate_bar $cell $xd $y]
    if {$net ne "FAST"} {
        foreach xs [at $cell drains $xd] {
            rect m1 [expr {$xs - 0.115}] [expr {$y + [at $cell top] - 0.3}] [expr {$xs + 0.115}] $pad
        }
    }
    contact via1 $xd $pad
    contact via2 $xd $pad
    lappend reach($net) $pad
    set well_top [expr {max($well_top, $pad + 0.6)}]
}
set drains [at $invp drains $line(FAST)]
set yd [expr {$base - [at $invp bottom] + [at $invp middle]}]
foreach xd $drains {
    contact via1 $xd $yd
}
rect m2 [expr {[lindex $drains 0] - 0.13}] [expr {$yd - 0.18}] [expr {$line(FASTB) + 0.2}] [expr {$yd + 0.18}]
contact via2 $line(FASTB) $yd
lappend reach(FASTB) $yd

set well_left [expr {$line(PB1) + [at [lindex $diodes 0] left] - 0.5}]
set well_right [expr {$line(FAST) + [at $invp right] + 0.5}]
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
foreach net {VSS IBIAS FAST PB1 PB2 PB3} {
    set ys [lsort -real $reach($net)]
    port_label $net m3 $line($net) [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
}

file mkdir build/layout
gds write build/layout/narzcd_bias.gds
quit -noprompt
