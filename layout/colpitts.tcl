# Colpitts device M1 with C1, C2 and the gate bypass

proc draw_colpitts {} {
    set units_saved [lindex [units] 0]
    load colpitts
    units microns

    # block width, set by the C1 row
    set width 117.86

    # centre of M1
    set mx 71.1
    set my 43.0

    # gate bypass, 2 x 2 at the lower left
    foreach {x y} {0 3.0 25.26 3.0 0 26.8 25.26 26.8} {
        box $x $y $x $y
        magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 22.2 l 22.2]
    }

    # C2, a column of two at the lower right
    set c2x [expr {$width - 23.86}]
    foreach y {3.0 26.6} {
        box $c2x $y $c2x $y
        magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 22 l 22]
    }

    # C1, a row of four along the top
    # The row sits 1.4 um above the lower plates, which is capm.11 plus a margin.
    set c1y 50.6
    set c1x {}
    for {set i 0} {$i < 4} {incr i} {
        lappend c1x [expr {$width - 111.04 + 28.06 * $i}]
    }
    foreach x $c1x {
        box $x $c1y $x $c1y
        magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 25 l 25]
    }

    # M1 as one device, symmetric about its middle drain strip
    box [expr {$mx - 17.37}] [expr {$my - 3.285}] [expr {$mx - 17.37}] [expr {$my - 3.285}]
    magic::gencell_create sky130_fd_pr__nfet_01v8 sky130 [dict create w 5 l 0.15 nf 70 guard 1 \
        viagb 100 viagt 100]

    # drain strips up to LX, source strips down to S
    for {set i 0} {$i <= 70} {incr i} {
        set cx [expr {$mx + 0.48 * ($i - 35)}]
        set y [expr {$i % 2 ? $my + 0.25 : $my - 2.3}]
        box [expr {$cx - 0.13}] [expr {$y - 0.05}] [expr {$cx + 0.13}] [expr {$y + 2.1}]
        paint metal1
        box [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y + 2.05}]
        paint via1
    }

    # LX strap, stacked metal2 to metal4 over the upper half
    box [expr {$mx - 17.0}] [expr {$my + 0.25}] [expr {$mx + 17.0}] [expr {$my + 2.3}]
    paint metal2
    box [expr {$mx - 16.95}] [expr {$my + 0.25}] [expr {$mx + 16.95}] [expr {$my + 2.3}]
    paint metal3
    paint metal4
    box [expr {$mx - 16.8}] [expr {$my + 0.4}] [expr {$mx + 16.8}] [expr {$my + 2.15}]
    paint via2
    paint via3

    # S strap on metal2 and metal3 over the lower half
    box [expr {$mx - 17.0}] [expr {$my - 2.3}] [expr {$mx + 17.0}] [expr {$my - 0.25}]
    paint metal2
    box [expr {$mx - 16.8}] [expr {$my - 2.15}] [expr {$mx + 16.8}] [expr {$my - 0.4}]
    paint via2

    # gate rows, top and bottom, joined at both ends in metal2
    foreach y [list [expr {$my + 2.645}] [expr {$my - 2.905}]] {
        box [expr {$mx - 16.75}] $y [expr {$mx + 16.75}] [expr {$y + 0.26}]
        paint metal1
        box [expr {$mx - 16.7}] $y [expr {$mx + 16.7}] [expr {$y + 0.26}]
        paint via1
        box [expr {$mx - 18.3}] $y [expr {$mx + 18.3}] [expr {$y + 0.26}]
        paint metal2
    }
    box [expr {$mx - 18.3}] [expr {$my - 2.905}] [expr {$mx - 17.5}] 48.5
    paint metal2
    box [expr {$mx + 17.5}] [expr {$my - 2.905}] [expr {$mx + 18.3}] [expr {$my + 2.905}]
    paint metal2

    # LX into the middle C1 top plates
    # The two tabs leave a gap for the bottom-plate strip of the second unit.
    box [expr {$mx - 16.95}] [expr {$my + 0.25}] [expr {$mx + 16.95}] [expr {$c1y - 0.4}]
    paint metal4
    set bx [lindex $c1x 1]
    box [expr {$mx - 16.95}] [expr {$c1y - 1}] [expr {$bx + 24.5}] [expr {$c1y + 1.5}]
    paint metal4
    set cx [lindex $c1x 2]
    box [expr {$cx + 0.5}] [expr {$c1y - 1}] [expr {$cx + 24.5}] [expr {$c1y + 1.5}]
    paint metal4

    # S bar with columns up to C1 and down to the pad
    set left [expr {$mx - 21.2}]
    set right [expr {$mx + 21.2}]
    box $left [expr {$my - 2.3}] $right [expr {$my - 0.25}]
    paint metal3
    box $left [expr {$my - 2.3}] [expr {$mx - 17.4}] [expr {$c1y + 0.5}]
    paint metal3
    box [expr {$mx + 17.4}] 30.8 $right [expr {$c1y + 0.5}]
    paint metal3
    box [expr {$mx - 3}] 0 [expr {$mx + 3}] [expr {$my - 0.25}]
    paint metal3

    # S onto the top plates of C2
    box [expr {$mx + 17.4}] 30.8 [expr {$c2x + 2}] 39.2
    paint metal4
    box [expr {$mx + 17.6}] 31.0 [expr {$right - 0.2}] 39.0
    paint via3
    box [expr {$c2x + 3}] 24.8 [expr {$c2x + 21}] 27.2
    paint metal4

    # C2 plates joined across their gap
    box $c2x 25.4 $width 26.6
    paint metal3

    # C1 bottom plates joined across the gaps
    foreach x [lrange $c1x 0 2] {
        box [expr {$x + 26.86}] $c1y [expr {$x + 28.06}] [expr {$c1y + 25.4}]
        paint metal3
    }

    # LX bus above the C1 row
    # It runs past the ends of the bottom-plate strips, which block any route between the units.
    box [expr {[lindex $c1x 0] + 2}] 76.3 [expr {[lindex $c1x 3] + 23}] 77.3
    paint metal4
    foreach x $c1x {
        box [expr {$x + 2}] 75.4 [expr {$x + 23}] 76.5
        paint metal4
    }

    # LX pad, 1.6 um clear of the C1 plates
    box [expr {$mx - 3}] 76.3 [expr {$mx + 3}] 79.6
    paint metal4
    box [expr {$mx - 3}] 77.6 [expr {$mx + 3}] 79.6
    paint metal3
    box [expr {$mx - 2.85}] 77.75 [expr {$mx + 2.85}] 78.8
    paint via3

    # bypass top plates joined in the row gap
    foreach x {2 27.26} {
        box $x 25.0 [expr {$x + 20}] 27.3
        paint metal4
    }
    box 2 25.9 47.26 26.5
    paint metal4

    # bypass bottom plates joined across both gaps
    box 0 25.6 49.32 26.8
    paint metal3
    box 24.06 3.0 25.26 49.4
    paint metal3

    # VG via stack left of C1, to the pad and the gate
    box 1.0 48.5 5.5 53.5
    paint metal4
    box 1.0 50.7 5.5 53.5
    paint metal3
    box 3.3 50.9 5.3 53.3
    paint via3
    box 1.2 50.9 2.9 53.3
    paint via2
    box 0 50.7 3.1 53.5
    paint metal2
    box 1.0 47.0 3.0 53.5
    paint metal2
    box 1.0 47.0 [expr {$mx - 17.5}] 48.5
    paint metal2

    # VSS rail and left pad
    box 0 0 $width 2.5
    paint metal2
    box 0 0 3 4.5
    paint metal2

    # bypass and C2 bottom plates down to the rail
    foreach x [list 2 27 [expr {$c2x + 2}]] {
        box $x 0.3 [expr {$x + 20}] 3.0
        paint metal3
        box [expr {$x + 0.15}] 0.45 [expr {$x + 19.85}] 2.35
        paint via2
    }

    # guard ring down to the rail
    box [expr {$mx - 1}] 0.3 [expr {$mx + 1}] [expr {$my - 3.2}]
    paint metal1
    box [expr {$mx - 0.85}] 0.45 [expr {$mx + 0.85}] 2.35
    paint via1

    # S pad on the last C1 bottom plate
    box [expr {$width - 4}] 55 $width 71
    paint metal3

    # ports in the order of the schematic, S and VSS each on two pads
    set pads [list \
        LX metal3 [expr {$mx - 2}] 79.1 [expr {$mx + 2}] 79.5 \
        S metal3 [expr {$width - 3.5}] 56 [expr {$width - 0.5}] 70 \
        VG metal2 0.2 51 2.8 53.2 \
        VSS metal2 0.3 0.3 1.8 4.2 \
        S metal3 [expr {$mx - 2}] 0.4 [expr {$mx + 2}] 2 \
        VSS metal2 22.5 0.4 26.5 2]
    foreach {name layer x0 y0 x1 y1} $pads {
        box $x0 $y0 $x1 $y1
        label $name FreeSans 0.5 0 0 0 c $layer
        port make
    }

    units $units_saved
}
