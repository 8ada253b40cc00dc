# Keyed tail: one common-centroid mirror row, data switch at its right end

set output_units 56

proc tail_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Via1 column on a 0.23 um strip; the metal1 around it is widened to the cut's enclosure
proc tail_via1 {x y0 y1} {
    tail_rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + 0.06}]
    tail_rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc draw_tail {} {
    global output_units

    load tail

    # Unit and switch geometry as the generators draw it, relative to each device's centre.
    # A 4/0.5 unit is 1.08 x 4.57 um, drain strip on the left, gate contact at the bottom.
    set unit_pitch 1.4
    set unit_half_width 0.54
    set unit_half_height 2.285
    set strip_offset 0.395
    set gate_pad_low -2.235
    set gate_pad_high -2.005
    set diff_low -1.845
    set diff_high 2.155
    set switch_half_width 1.585
    set switch_half_height 2.94
    set switch_strip_pitch 0.48

    # Vertical plan. The VSS bus starts 1.6 um above the bottom edge to keep clear of the
    # NB pad, and the S line runs above the row so that it never crosses the T bus.
    set ring 0.5
    set unit_y 3.8
    set switch_y [expr {$unit_y + 0.155}]
    set vss_bus {2.1 3.5}
    set t_bus {4.1 5.8}
    set s_line {6.2 7.2}
    set height 8.2

    # Row order: dummy, left half of MT1, MT0, MK, right half of MT1, dummy.
    # MT0 and MK sit either side of the row's centre, so MT1's centroid is on their midpoint.
    set left_units [expr {$output_units / 2}]
    set right_units [expr {$output_units - $left_units}]
    set row [list dummy]
    for {set i 0} {$i < $left_units} {incr i} {lappend row output}
    lappend row diode keep
    for {set i 0} {$i < $right_units} {incr i} {lappend row output}
    lappend row dummy
    set count [llength $row]

    # The 5 um gap between row and switch holds the VSS pad and the KEY strap.
    set row_x0 1.5
    set row_end [expr {$row_x0 + ($count - 1) * $unit_pitch + 2 * $unit_half_width}]
    set switch_x [expr {$row_end + 5.0 + $switch_half_width}]
    set width [expr {$switch_x + $switch_half_width + 1.5 + $ring}]

    # Mirror row
    set unit_params [dict create w 4 l 0.5 nf 1 guard 0 topc 0 botc 1]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$row_x0 + $k * $unit_pitch + $unit_half_width}]
        lappend centres $x
        box [expr {$x - $unit_half_width}]um [expr {$unit_y - $unit_half_height}]um \
            [expr {$x - $unit_half_width}]um [expr {$unit_y - $unit_half_height}]um
        magic::gencell_create sky130_fd_pr__nfet_01v8 sky130 $unit_params
    }

    # Data switch at the row's right end, under the S pad, so T and S stay short
    box [expr {$switch_x - $switch_half_width}]um [expr {$switch_y - $switch_half_height}]um \
        [expr {$switch_x - $switch_half_width}]um [expr {$switch_y - $switch_half_height}]um
    magic::gencell_create sky130_fd_pr__nfet_01v8 sky130 \
        [dict create w 5 l 0.15 nf 6 guard 0]

    # Substrate ring
    set top_ring [expr {$height - $ring}]
    set right_ring [expr {$width - $ring}]
    foreach side [list [list 0 0 $width $ring] [list 0 $top_ring $width $height] \
                      [list 0 0 $ring $height] [list $right_ring 0 $width $height]] {
        lassign $side x0 y0 x1 y1
        tail_rect psd $x0 $y0 $x1 $y1
        tail_rect li $x0 $y0 $x1 $y1
        tail_rect metal1 $x0 $y0 $x1 $y1
    }
    set c0 0.165
    set c1 0.335
    foreach contact {psc viali} {
        tail_rect $contact 0.8 $c0 [expr {$width - 0.8}] $c1
        tail_rect $contact 0.8 [expr {$top_ring + $c0}] [expr {$width - 0.8}] [expr {$top_ring + $c1}]
        tail_rect $contact $c0 0.8 $c1 [expr {$height - 0.8}]
        tail_rect $contact [expr {$right_ring + $c0}] 0.8 [expr {$right_ring + $c1}] [expr {$height - 0.8}]
    }

    # Gate line of MT0, MK and MT1
    set gate_low [expr {$unit_y - 2.6}]
    set gate_high [expr {$unit_y + $gate_pad_high}]
    set first [lindex $centres 1]
    set last [lindex $centres end-1]
    tail_rect metal1 [expr {$first - 0.23}] $gate_low [expr {$last + 0.23}] $gate_high

    # Sources and drains
    lassign $vss_bus vss_low vss_high
    lassign $t_bus t_low t_high
    set diff_top [expr {$unit_y + $diff_high}]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $centres $k]
        set drain [expr {$x - $strip_offset}]
        set source [expr {$x + $strip_offset}]
        tail_via1 $source [expr {$vss_low + 0.15}] [expr {$vss_high - 0.15}]
        switch [lindex $row $k] {
            output {
                tail_via1 $drain [expr {$t_low + 0.15}] [expr {$t_high - 0.15}]
            }
            diode {
                # drain strip carried down into the gate line
                tail_rect metal1 [expr {$drain - 0.115}] $gate_low \
                    [expr {$drain + 0.115}] [expr {$unit_y + $diff_low}]
                set diode_x $x
            }
            keep {
                # drain strip carried up past the T bus, then stepped to the S line
                lassign $s_line s_low s_high
                tail_rect metal1 [expr {$drain - 0.13}] $diff_top [expr {$drain + 0.13}] $s_high
                tail_via1 $drain [expr {$s_low + 0.15}] [expr {$s_high - 0.15}]
                tail_rect metal2 [expr {$drain - 0.2}] $s_low [expr {$drain + 0.9}] $s_high
                tail_rect via2 [expr {$drain + 0.35}] [expr {$s_low + 0.3}] \
                    [expr {$drain + 0.75}] [expr {$s_high - 0.3}]
                set keep_drain $drain
            }
            dummy {
                # gate and both strips to VSS
                tail_via1 $drain [expr {$vss_low + 0.15}] [expr {$vss_high - 0.15}]
                tail_rect metal1 $x [expr {$unit_y + $gate_pad_low}] \
                    [expr {$source + 0.115}] [expr {$unit_y + $gate_pad_high}]
                tail_rect metal1 [expr {$source - 0.115}] [expr {$unit_y + $gate_pad_low}] \
                    [expr {$source + 0.115}] [expr {$unit_y + $diff_low}]
            }
        }
    }

    # VSS bus, tied to the ring on the left
    set gap_left [expr {$row_end + 0.5}]
    set gap_right [expr {$gap_left + 3.2}]
    tail_rect metal2 0 $vss_low $gap_right $vss_high
    tail_rect via1 0.12 [expr {$vss_low + 0.15}] 0.38 [expr {$vss_high - 0.15}]

    # VSS pad, dropped from the bus through the gap and tied to the bottom ring
    tail_rect metal2 $gap_left 0 $gap_right $vss_low
    tail_rect via1 [expr {$gap_left + 0.2}] 0.12 [expr {$gap_right - 0.2}] 0.38

    # T bus runs on into the switch's outer strips
    set switch_left [expr {$switch_x - 3 * $switch_strip_pitch}]
    tail_rect metal2 [expr {[lindex $centres 1] - $strip_offset - 0.3}] $t_low \
        [expr {$switch_x + 3 * $switch_strip_pitch + 0.2}] $t_high
    for {set j 0} {$j < 7} {incr j 2} {
        set x [expr {$switch_left + $j * $switch_strip_pitch}]
        tail_via1 $x [expr {$t_low + 0.15}] [expr {$t_high - 0.15}]
    }

    # Switch inner strips up to the S plate on metal3.
    # The islands stay 1.5 um above the KEY pad.
    set island_low 2.6
    set island_high 3.8
    for {set j 1} {$j < 7} {incr j 2} {
        set x [expr {$switch_left + $j * $switch_strip_pitch}]
        tail_via1 $x [expr {$island_low + 0.15}] [expr {$island_high - 0.15}]
        tail_rect metal2 [expr {$x - 0.15}] $island_low [expr {$x + 0.15}] $island_high
        tail_rect via2 [expr {$x - 0.14}] [expr {$island_low + 0.2}] [expr {$x + 0.14}] [expr {$island_high - 0.2}]
    }
    set plate_left [expr {$switch_x - 2.2}]
    set plate_right [expr {$switch_x + 2.2}]
    tail_rect metal3 $plate_left $island_low $plate_right $height
    lassign $s_line s_low s_high
    tail_rect metal3 [expr {$keep_drain - 0.2}] $s_low $plate_left $s_high

    # KEY: switch gate contacts alternate top and bottom, joined round the left side
    set key_low [expr {$switch_y - 2.89 - 0.11}]
    set key_bottom_high [expr {$switch_y - 2.66}]
    set key_top_low [expr {$switch_y + 2.66}]
    set key_top_high [expr {$switch_y + 2.89}]
    set strap_right [expr {$switch_x - $switch_half_width - 0.15}]
    set strap_left [expr {$strap_right - 0.3}]
    tail_rect metal1 $strap_left $key_low [expr {$switch_x + 1.345}] $key_bottom_high
    tail_rect metal1 $strap_left $key_top_low [expr {$switch_x + 1.345}] $key_top_high
    tail_rect metal1 $strap_left $key_low $strap_right $key_top_high

    # KEY pad under the switch's right half, 3 um from the VSS pad
    set key_x [expr {$switch_x + 0.8}]
    tail_rect via1 [expr {$key_x - 0.5}] $key_low [expr {$key_x + 0.5}] $key_bottom_high
    tail_rect metal2 [expr {$key_x - 0.6}] 0 [expr {$key_x + 0.6}] [expr {$key_bottom_high + 0.03}]

    # NB pad under MT0, via the gate line
    tail_rect via1 [expr {$diode_x - 0.5}] [expr {$gate_low + 0.15}] \
        [expr {$diode_x + 0.5}] [expr {$gate_high - 0.15}]
    tail_rect metal2 [expr {$diode_x - 0.6}] 0 [expr {$diode_x + 0.6}] $gate_high

    # Port labels on the pads
    set ports [list \
        S metal3 $plate_left [expr {$height - 1.0}] $plate_right $height \
        NB metal2 [expr {$diode_x - 0.6}] 0 [expr {$diode_x + 0.6}] 0.5 \
        KEY metal2 [expr {$key_x - 0.6}] 0 [expr {$key_x + 0.6}] 0.5 \
        VSS metal2 $gap_left 0 $gap_right 0.5]
    foreach {name layer x0 y0 x1 y1} $ports {
        box ${x0}um ${y0}um ${x1}um ${y1}um
        label $name FreeSans 0.5 0 0 0 c $layer
        port make
    }
}
