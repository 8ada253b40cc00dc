# Antenna match, series Cc and shunt Cp

proc draw_match {} {
    set units_saved [lindex [units] 0]
    load match
    units microns

    # Cc, its plate clear of the LX pad by 1.6 um
    box 0 3.6 0 3.6
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 21.06 l 21.06]

    # Cp to the right, 1.34 um from the plate of Cc (capm.11)
    box 24.1 3.6 24.1 3.6
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 14 l 14]

    # LX pad and its strap up to the top plate of Cc
    box 8 0 14 2
    paint metal3
    box 8 0 14 5
    paint metal4
    box 8.15 0.75 13.85 1.85
    paint via3

    # ANT pad above the bottom plate of Cc
    box 8 25.06 14 26.06
    paint metal3

    # top plate of Cp onto the bottom-plate strip of Cc
    box 22.4 8 25.1 14
    paint metal4

    # VSS from the bottom plate of Cp down to a metal2 pad
    box 28 0.6 36 3.6
    paint metal3
    box 28 0 36 3.6
    paint metal2
    box 28.15 0.75 35.85 3.45
    paint via2

    # ports in the order of the schematic
    foreach {name layer x0 y0 x1 y1} {LX metal3 9 0.1 13 0.55 ANT metal3 9 25.3 13 25.8
                                      VSS metal2 29 0.1 35 0.55} {
        box $x0 $y0 $x1 $y1
        label $name FreeSans 0.5 0 0 0 c $layer
        port make
    }

    units $units_saved
}
