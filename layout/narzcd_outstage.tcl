# device sizes, w is the total width of one device
set nmos_w 5
set nmos_l 0.5
set nmos_nf 1
set nmos_orient {}
set pullup_w 9
set pullup_l 0.5
set pullup_nf 1

# a failed check leaves no GDS behind, not the last one drawn
set gds build/layout/narzcd_outstage.gds
file delete $gds
drc off
snap internal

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

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc make {device args} {
    return [magic::gencell_makecell sky130::$device {*}$args]
}

proc place {name cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

proc ring {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [magic::i2u $x2] [magic::i2u $y2]]
}

# A script error leaves Magic's exit status at 0, so a failed check exits 1
# to stop the build, before the GDS is written.
proc check {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "narzcd_outstage: $message"
        exit 1
    }
}

# the nmos against the second stage's mirror
# Its threshold is a ratio to the mirror, so its finger must have the mirror's
# width, length and orientation. The mirror's sizes are read from the second
# stage's script, which is drawn after this one.
check {
    set reference [interp create -safe]
    set file [open layout/narzcd_stage2.tcl]
    foreach line [split [read $file] \n] {
        if {[regexp {^set mirror_(w|l|nf|orient) } $line]} {
            $reference eval $line
        }
    }
    close $file
    set mirror_w [$reference eval {set mirror_w}]
    set mirror_l [$reference eval {set mirror_l}]
    set mirror_nf [$reference eval {set mirror_nf}]
    set mirror_orient [$reference eval {set mirror_orient}]
    interp delete $reference
    set mirror_finger [expr {double($mirror_w) / $mirror_nf}]
    set nmos_finger [expr {double($nmos_w) / $nmos_nf}]
    puts [format "nmos finger %.3f x %.3f um, mirror finger %.3f x %.3f um, orientation '%s' and '%s'" \
        $nmos_finger $nmos_l $mirror_finger $mirror_l $nmos_orient $mirror_orient]
    if {abs($nmos_finger - $mirror_finger) > 1e-6 || abs($nmos_l - $mirror_l) > 1e-6} {
        error "the nmos finger is not the mirror's ($nmos_finger x $nmos_l against $mirror_finger x $mirror_l um)"
    }
    if {$nmos_orient ne $mirror_orient} {
        error "the nmos is turned '$nmos_orient' and the mirror '$mirror_orient'"
    }
}

# devices
set nmos [make sky130_fd_pr__nfet_01v8_lvt w [expr {double($nmos_w) / $nmos_nf}] l $nmos_l nf $nmos_nf \
    guard 1 viagl 100 viagr 100]
set pullup [make sky130_fd_pr__pfet_01v8 w [expr {double($pullup_w) / $pullup_nf}] l $pullup_l nf $pullup_nf \
    guard 1 viagl 100 viagr 100]
load narzcd_outstage
box values 0 0 0 0

# floorplan: the nmos at the origin, the pull-up to its right with its
# n-well 0.6 um clear of the nmos ring
lassign [ring $nmos] nmos_ring nmos_high
lassign [ring $pullup] pullup_ring pullup_high
set pullup_x [expr {$nmos_ring + 0.085 + 0.6 + $pullup_ring + 0.265}]
set left [expr {-$nmos_ring - 0.7}]
set right [expr {$pullup_x + $pullup_ring + 0.7}]
place XMN $nmos 0 0 $nmos_orient
place XMP $pullup $pullup_x 0

# strips: VSS and XB on the nmos, XB and VDD on the pull-up
set nmos_pitch [expr {$nmos_l + 0.29}]
set pullup_pitch [expr {$pullup_l + 0.29}]
set vss_x [expr {-$nmos_pitch / 2.0}]
set xb_x [expr {$nmos_pitch / 2.0}]
set pullup_xb [expr {$pullup_x - $pullup_pitch / 2.0}]
set vdd_x [expr {$pullup_x + $pullup_pitch / 2.0}]

# XB between the drains and on to the right edge
set xb_y 0
via1 $xb_x $xb_y
via1 $pullup_xb $xb_y
strap metal2 $xb_x $right $xb_y

# VSS: source and ring to the left edge
set vss_y 1.5
via1 $vss_x $vss_y
via1 -$nmos_ring $vss_y
strap metal2 $left $vss_x $vss_y

# VDD: source and both ring sides to the right edge
set vdd_y 2.5
via1 $vdd_x $vdd_y
via1 [expr {$pullup_x - $pullup_ring}] $vdd_y
via1 [expr {$pullup_x + $pullup_ring}] $vdd_y
strap metal2 [expr {$pullup_x - $pullup_ring}] $right $vdd_y

# X on the nmos's lower gate pad, out to the left edge
set x_y [expr {-double($nmos_w) / $nmos_nf / 2.0 - 0.275}]
via1 0 $x_y
strap metal2 $left 0 $x_y

# PB3 on the pull-up's upper gate pad, up past its ring
set pb3_pad [expr {double($pullup_w) / $pullup_nf / 2.0 + 0.275}]
set top [expr {$pullup_high + 0.265 + 0.5}]
via1 $pullup_x $pb3_pad
rect metal2 [expr {$pullup_x - 0.16}] [expr {$pb3_pad - 0.16}] [expr {$pullup_x + 0.16}] $top

# ports
pin X metal2 [expr {$left + 0.2}] $x_y
pin XB metal2 [expr {$right - 0.2}] $xb_y
pin VSS metal2 [expr {$left + 0.2}] $vss_y
pin VDD metal2 [expr {$right - 0.2}] $vdd_y
pin PB3 metal2 $pullup_x [expr {$top - 0.2}]

file mkdir build/layout
gds write $gds
quit -noprompt
