# a failed check leaves no GDS or LEF behind
set gds build/layout/narzcd.gds
set lef build/layout/narzcd.lef
file delete $gds $lef

# the blocks come from their own scripts, run first by make
foreach block {narzcd_bias narzcd_preamp narzcd_ncap narzcd_stage2 narzcd_outstage} {
    gds read build/layout/$block.gds
}
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

drc off
snap internal
cellname create narzcd
load narzcd
box values 0 0 0 0

# drawing helpers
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

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every top-level wire is kept per net, so that matched routes can be measured
set widths {metal1 0.23 metal2 0.3 metal3 0.3 metal4 0.3 metal5 1.6}
proc route {net layer args} {
    global widths routes
    set half [expr {[dict get $widths $layer] / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        dict lappend routes $net [list $layer [expr {abs($x2 - $x1) + abs($y2 - $y1)}]]
    }
}

# pairs of x y points, taken two at a time along the path
proc path {net layer points} {
    route $net $layer {*}$points
}

# a via stack between two metals, with pads large enough for the minimum areas
set metals {metal1 metal2 metal3 metal4 metal5}
proc stack {x y from to} {
    global metals
    set low [lsearch $metals $from]
    set high [lsearch $metals $to]
    for {set k $low} {$k < $high} {incr k} {
        set above [lindex $metals [expr {$k + 1}]]
        switch $above {
            metal2 {square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26}
            metal3 {square metal2 $x $y 0.4; square metal3 $x $y 0.5; square via2 $x $y 0.28}
            metal4 {square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32}
            metal5 {square metal4 $x $y 1.2; square metal5 $x $y 2.0; square via4 $x $y 1.18}
        }
    }
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# pins are labelled last, in the schematic's port order
set pins {}
proc pin {name layer x1 y1 x2 y2} {
    global pins
    rect $layer $x1 $y1 $x2 $y2
    dict set pins $name [list $layer $x1 $y1 $x2 $y2]
}

# floorplan: the preamplifier upside down, so that its pair and tail face the bias
# below it, with the cell and the second stage on its axis (x = 0) above
set edge_x 51.0
set bias_x -13.76
set bias_y -90.955
set ncap_y 45.5
place narzcd_bias $bias_x $bias_y
place narzcd_preamp 0 0 v
place narzcd_ncap 0 $ncap_y
set stage2_y 67.52
place narzcd_stage2 0 $stage2_y
# the output stage beside the mirror row, in its orientation, then the inverter and its tap
set out_x 16.33
set out_y 83.0
set inv_x 22.96
set inv_y 81.5
place narzcd_outstage $out_x $out_y
place sky130_fd_sc_hd__tapvpwrvgnd_1 [expr {$inv_x - 0.46}] $inv_y
place sky130_fd_sc_hd__inv_2 $inv_x $inv_y

# block pins in macro coordinates, read off each block's own script
proc bias {x y} {
    global bias_x bias_y
    return [list [expr {$x + $bias_x}] [expr {$y + $bias_y}]]
}
lassign [bias -30.74 0] pb1_x
lassign [bias -26.08 0] pb2_x
lassign [bias -23.5 0] pb3_x
lassign [bias -21.17 0] bias_fast_x
lassign [bias -18.43 0] bias_dcm_x
lassign [bias -4.39 0] ibias_x
lassign [bias -3.49 0] bias_vss_x
lassign [bias 0 -1.405] - bottom_y
set bias_strip_top [expr {$bias_y + 44.5}]
set bias_fast_top [expr {$bias_y + 35.8}]
set bias_dcm_top $bias_fast_top
set bias_dcm_bottom [expr {$bias_y + 13.3}]
set bias_fast_bottom [expr {$bias_y + 4.1}]
lassign [bias -31.6 34.1] bias_vdd_x bias_vdd_y

set stage2_pin_x 11.93
set stage2_pin_y [expr {$stage2_y - 13.82}]

set ncap_bottom [expr {$ncap_y - 21.03}]
set ncap_top [expr {$ncap_y + 6.83}]

# supplies: metal 5 trunks down both sides, VDD inside VSS, closed by the straps
set vdd_trunk 45.5
set vss_trunk 49.0
set vss_strap_y [expr {$bottom_y - 2.0}]
set low_y [expr {$vss_strap_y - 1.1}]
set pin_end [expr {$low_y + 0.15}]

# INP and INM from the left edge to the pair, same layers and the same length
set inp_y -21.5
set inm_y -24.41
stack -0.75 -19.34 metal2 metal4
set entry_x [expr {0.6 - $edge_x}]
path INP metal4 [list $entry_x $inp_y -0.75 $inp_y -0.75 -19.34]
stack 0 -23.0 metal3 metal4
path INM metal4 [list $entry_x $inm_y -2.0 $inm_y -2.0 -23.0 0 -23.0]

# PB1 straight into the tail's gate line, out past the preamplifier's lower edge
set pb1_y -32.6
rect metal1 -0.115 -31.1 0.115 $pb1_y
stack 0 $pb1_y metal1 metal4
stack $pb1_x $bias_strip_top metal3 metal4
path PB1 metal4 [list $pb1_x $bias_strip_top $pb1_x $pb1_y 0 $pb1_y]

# PB2 and PB3 rise as mirror-image pairs on metal 5, so that they cross OP and OM alike
set pb2_y -38.0
set pb3_y -41.0
set pb2_branch 6.0
set pb3_branch 9.5
foreach net {PB2 PB3} x [list $pb2_x $pb3_x] y [list $pb2_y $pb3_y] branch [list $pb2_branch $pb3_branch] {
    stack $x $bias_strip_top metal3 metal4
    path $net metal4 [list $x $bias_strip_top $x $y $branch $y]
    stack -$branch $y metal4 metal5
    stack $branch $y metal4 metal5
}
set pb2_join [expr {$ncap_top - 0.4}]
foreach side {-1 1} {
    path PB2 metal5 [list [expr {$side * $pb2_branch}] $pb2_y [expr {$side * $pb2_branch}] $pb2_join]
    stack [expr {$side * $pb2_branch}] $pb2_join metal4 metal5
}
path PB2 metal4 [list -$pb2_branch $pb2_join $pb2_branch $pb2_join]
stack 0 $pb2_join metal2 metal4

# PB3's left branch ends at the second stage's tail, its right one goes on to the output stage
set pb3_pin_y [expr {$stage2_y - 5.59}]
path PB3 metal5 [list -$pb3_branch $pb3_y -$pb3_branch $pb3_pin_y]
stack -$pb3_branch $pb3_pin_y metal4 metal5
path PB3 metal4 [list -$pb3_branch $pb3_pin_y -$stage2_pin_x $pb3_pin_y]
stack -$stage2_pin_x $pb3_pin_y metal3 metal4

# OP and OM in along the load heads to the second stage's pin line, then straight up it, mirror
# images with a short branch across to the cell. Going up at the pin line, both cross the
# preamplifier's OUT, FAST and DCMB lines alike, where the load-head ends at 23.4 um would
# leave OM alone crossing OUT (0.2 fF into OM only, and peaking in the zout bench).
set op_x 23.4
set op_y -5.2
set ncap_pin_x 2.45
set ncap_pin_y [expr {$ncap_y - 12.9}]
foreach net {OP OM} side {-1 1} {
    set x [expr {$side * $op_x}]
    set branch_x [expr {$side * $stage2_pin_x}]
    stack $x $op_y metal2 metal4
    path $net metal4 [list $x $op_y $branch_x $op_y $branch_x $stage2_pin_y]
    stack $branch_x $stage2_pin_y metal2 metal4
    path $net metal4 [list $branch_x $ncap_pin_y [expr {$side * $ncap_pin_x}] $ncap_pin_y]
    stack [expr {$side * $ncap_pin_x}] $ncap_pin_y metal2 metal4
}

# DCM from the bias up the left side on metal 3 to the range inverter's gate
set dcm_y 10.53
set dcm_x -28.5
rect metal1 -24.86 [expr {$dcm_y - 0.15}] $dcm_x [expr {$dcm_y + 0.15}]
stack $dcm_x $dcm_y metal1 metal3
path DCM metal3 [list $bias_dcm_x $bias_dcm_top $bias_dcm_x $dcm_y $dcm_x $dcm_y]

# FAST across the top of the bias, then with HYS1 and HYS0 up the right side on metal 3
set fast_y -50.0
set fast_x 33.5
stack $bias_fast_x $bias_fast_top metal3 metal4
path FAST metal4 [list $bias_fast_x $bias_fast_top $bias_fast_x $fast_y $fast_x $fast_y]
stack $fast_x $fast_y metal3 metal4
path FAST metal3 [list $fast_x $fast_y $fast_x 16.15 26.2 16.15]
foreach net {HYS1 HYS0} x {34.5 35.5} y {17.65 18.4} {
    path $net metal3 [list $x $pin_end $x $y 26.2 $y]
}

# static pins at the lower edge, on metal 3
path FAST metal3 [list $bias_fast_x $pin_end $bias_fast_x $bias_fast_bottom]
path DCM metal3 [list $bias_dcm_x $pin_end $bias_dcm_x $bias_dcm_bottom]

# supplies
# VSS: the bias's own strip down to the lower strap, the preamplifier's upper tap strip
# to the cell's tap and out to both trunks alike
stack $bias_vss_x [expr {$bias_y + 2.5}] metal3 metal4
path VSS metal4 [list $bias_vss_x [expr {$bias_y + 2.5}] $bias_vss_x $vss_strap_y]
rect metal1 -0.115 22.2 0.115 [expr {$ncap_bottom + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * 17.0}]
    set drop [expr {$side * 40.0}]
    stack $x 22.25 metal1 metal5
    path VSS metal5 [list $x 22.25 $drop 22.25]
    stack $drop 22.25 metal4 metal5
    path VSS metal4 [list $drop 22.25 [expr {$side * $vss_trunk}] 22.25]
    stack [expr {$side * $vss_trunk}] 22.25 metal4 metal5
}

# VDD: the bias's diode side, the preamplifier's tail strap at both ends
stack $bias_vdd_x $bias_vdd_y metal1 metal5
path VDD metal5 [list $bias_vdd_x $bias_vdd_y -$vdd_trunk $bias_vdd_y]
foreach side {-1 1} {
    set x [expr {$side * 9.0}]
    stack $x -27.93 metal2 metal4
    path VDD metal4 [list $x -27.93 [expr {$side * $vdd_trunk}] -27.93]
    stack [expr {$side * $vdd_trunk}] -27.93 metal4 metal5
}

# the second stage's supplies out to the left trunks, above OP's turn
set stage2_vdd_y [expr {$stage2_y + 9.79}]
set stage2_vss_y [expr {$stage2_y + 17.855}]
stack -$stage2_pin_x $stage2_vdd_y metal2 metal4
path VDD metal4 [list -$stage2_pin_x $stage2_vdd_y -$vdd_trunk $stage2_vdd_y]
stack -$vdd_trunk $stage2_vdd_y metal4 metal5
stack -$stage2_pin_x $stage2_vss_y metal2 metal4
path VSS metal4 [list -$stage2_pin_x $stage2_vss_y -$vss_trunk $stage2_vss_y]
stack -$vss_trunk $stage2_vss_y metal4 metal5

# X and XB on metal 2, then OUT back to the preamplifier's switches and out at the right edge
set stage2_x_y [expr {$stage2_y + 16.355}]
set out_pin_x [expr {$out_x - 1.465}]
set out_x_y [expr {$out_y - 2.775}]
stack $stage2_pin_x $stage2_x_y metal2 metal3
path X metal2 [list $stage2_pin_x $stage2_x_y 13.7 $stage2_x_y 13.7 $out_x_y $out_pin_x $out_x_y]
set a_x [expr {$inv_x + 0.27}]
set a_y [expr {$inv_y + 1.2}]
set y_x [expr {$inv_x + 0.69}]
set y_y [expr {$inv_y + 1.9}]
set xb_x [expr {$out_x + 4.345}]
path XB metal2 [list $xb_x $out_y 22.0 $out_y 22.0 $a_y $a_x $a_y]
foreach x [list $a_x $y_x] y [list $a_y $y_y] {
    square mcon $x $y 0.17
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.17}] [expr {$x + 0.16}] [expr {$y + 0.17}]
    stack $x $y metal1 metal2
}
stack $y_x $y_y metal2 metal4
set out_lane 30.0
set out_pin_y 15.4
path OUT metal4 [list $y_x $y_y $out_lane $y_y $out_lane $out_pin_y 26.06 $out_pin_y]
stack 26.06 $out_pin_y metal3 metal4
set exit_x [expr {$edge_x - 0.6}]
path OUT metal4 [list $out_lane $y_y $exit_x $y_y]
stack $exit_x $y_y metal3 metal4
pin OUT metal3 $exit_x [expr {$y_y - 0.15}] $edge_x [expr {$y_y + 0.15}]

# PB3 from its right branch to the output stage's pull-up
set out_pb3_x [expr {$out_x + 2.88}]
set out_pb3_y [expr {$out_y + 5.895}]
path PB3 metal5 [list $pb3_branch $pb3_y $pb3_branch $out_pb3_y]
stack $pb3_branch $out_pb3_y metal4 metal5
path PB3 metal4 [list $pb3_branch $out_pb3_y $out_pb3_x $out_pb3_y]
stack $out_pb3_x $out_pb3_y metal2 metal4

# output stage and inverter supplies: VSS joins the second stage's, VDD rises to the strap
set out_vss_x [expr {$out_x - 1.465}]
set out_vss_y [expr {$out_y + 1.5}]
stack $out_vss_x $out_vss_y metal2 metal4
path VSS metal4 [list $out_vss_x $out_vss_y 13.8 $out_vss_y 13.8 $stage2_vss_y -$stage2_pin_x $stage2_vss_y]
set out_vdd_x [expr {$out_x + 4.345}]
set out_vdd_y [expr {$out_y + 2.5}]
set rail_x [expr {$inv_x - 0.23}]
set vpwr_y [expr {$inv_y + 2.72}]
stack $out_vdd_x $out_vdd_y metal2 metal4
stack $rail_x $vpwr_y metal1 metal4
stack $rail_x $inv_y metal1 metal5
path VSS metal5 [list $rail_x $inv_y 40.0 $inv_y]
stack 40.0 $inv_y metal4 metal5
path VSS metal4 [list 40.0 $inv_y $vss_trunk $inv_y]
stack $vss_trunk $inv_y metal4 metal5

# straps the whole width, VDD at the top and VSS at the bottom, closed by the trunks
set vdd_strap_y [expr {$stage2_y + 24.0}]
foreach net {VDD VSS} y [list $vdd_strap_y $vss_strap_y] trunk [list $vdd_trunk $vss_trunk] {
    pin $net metal4 -$edge_x [expr {$y - 0.8}] $edge_x [expr {$y + 0.8}]
    foreach side {-1 1} {
        stack [expr {$side * $trunk}] $y metal4 metal5
    }
}
foreach x [list $out_vdd_x $rail_x] y [list $out_vdd_y $vpwr_y] {
    path VDD metal4 [list $x $y $x $vdd_strap_y]
}

# the cell's VDD straight down the axis from the strap
path VDD metal5 [list 0 $vdd_strap_y 0 $ncap_y]
stack 0 $vdd_strap_y metal4 metal5
stack 0 $ncap_y metal2 metal5

foreach side {-1 1} {
    set x [expr {$side * $vdd_trunk}]
    path VDD metal5 [list $x $vdd_strap_y $x [expr {$side < 0 ? $bias_vdd_y : -27.93}]]
    set x [expr {$side * $vss_trunk}]
    path VSS metal5 [list $x $vss_strap_y $x [expr {$side < 0 ? $stage2_vss_y : $inv_y}]]
}

# pins: inputs at the left edge, static pins at the lower edge, on metal 3
foreach net {INP INM} y [list $inp_y $inm_y] {
    stack $entry_x $y metal3 metal4
    pin $net metal3 -$edge_x [expr {$y - 0.15}] $entry_x [expr {$y + 0.15}]
}
foreach net {FAST DCM IBIAS HYS1 HYS0} x [list $bias_fast_x $bias_dcm_x $ibias_x 34.5 35.5] {
    pin $net metal3 [expr {$x - 0.15}] $low_y [expr {$x + 0.15}] [expr {$low_y + 0.6}]
}
path IBIAS metal3 [list $ibias_x $pin_end $ibias_x $bottom_y]

set classes {VDD {inout power} VSS {inout ground} OUT {output signal}}
foreach name {VDD VSS INP INM FAST DCM HYS1 HYS0 IBIAS OUT} {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    lassign [expr {[dict exists $classes $name] ? [dict get $classes $name] : {input signal}}] class use
    port class $class
    port use $use
}

# matched routes: each pair the same length on every layer, or no GDS is written.
# A failed check must exit 1 itself, since a script error leaves Magic's status at 0.
foreach {first second} {OP OM INP INM} {
    array unset length
    foreach net [list $first $second] {
        foreach layer $metals {
            set length($net,$layer) 0.0
        }
        foreach piece [dict get $routes $net] {
            lassign $piece layer span
            set length($net,$layer) [expr {$length($net,$layer) + $span}]
        }
    }
    foreach layer $metals {
        set a $length($first,$layer)
        set b $length($second,$layer)
        if {$a == 0.0 && $b == 0.0} continue
        puts [format "route %s %s on %s: %.3f and %.3f um" $first $second $layer $a $b]
        if {abs($a - $b) > 0.005} {
            puts stderr "narzcd: $first and $second differ on $layer ($a against $b um)"
            exit 1
        }
    }
}

select top cell
gds write $gds
lef write $lef -pinonly
quit -noprompt
