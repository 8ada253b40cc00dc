# Trim switch gate drive: an input inverter and a long-pull-down inverter per bit, bypasses above

proc draw_trim_gates {} {
    set units_saved [lindex [units] 0]
    load trim_gates
    units microns

    set ring 0.5

    # Rows: NMOS centres, the two gate tracks, PMOS centres, the n-tap rail, the bypass row
    set nmos_y 3.0
    set track_a 5.0
    set track_b 5.8
    set pmos_y 9.0
    set rail {11.8 12.3}
    set strap_y 13.7
    set mim_y 15.8

    # Bits from the left in the order of the bottom pins. Per bit: pull-down length, pull-up
    # width and fingers, bypass size (0 for none; bits 3 and 2 have theirs in the bank).
    set bits {
        3 1.7 4 2 0
        2 3.4 2 1 0
        1 6.0 1 1 9.5
        0 10.0 1 1 6.7
    }

    # Per bit: the input inverter, then the pull-down with its pull-up over its right end, so
    # the two drains share one metal2 line up to the top edge.
    set start 2.0
    set mim_right 0
    foreach {bit length up_w up_nf mim} $bits {
        set in_x [expr {$start + 1.2}]
        set input_x($bit) [expr {$in_x - 0.9}]
        set down_x [expr {$in_x + 1.2 + $length / 2.0 + 0.29}]
        set gate_x [expr {$down_x + $length / 2.0 - 0.125}]
        set out_x [expr {$gate_x + 0.27}]
        set output_x($bit) $out_x
        if {$bit == 3} {
            set well_left [expr {$in_x - 0.8}]
        }

        # input inverter, minimum NMOS
        shape_mos sky130_fd_pr__nfet_01v8 0.42 0.15 1 $in_x $nmos_y
        shape_mos sky130_fd_pr__pfet_01v8 0.84 0.25 1 $in_x $pmos_y
        shape_rect poly [expr {$in_x - 0.125}] [expr {$nmos_y + 0.31}] \
            [expr {$in_x + 0.125}] [expr {$pmos_y - 0.52}]
        shape_rect metal1 [expr {$in_x - 0.335}] 0.3 [expr {$in_x - 0.105}] $nmos_y
        shape_rect metal1 [expr {$in_x - 0.385}] $pmos_y [expr {$in_x - 0.155}] [lindex $rail 1]
        shape_via1 [expr {$in_x + 0.22}] $nmos_y
        shape_via1 [expr {$in_x + 0.27}] $pmos_y
        shape_via1 [expr {$in_x + 0.22}] $track_b
        shape_rect metal2 [expr {$in_x + 0.09}] $nmos_y [expr {$in_x + 0.40}] $pmos_y

        # pull-down and pull-up
        set up_finger [expr {double($up_w) / $up_nf}]
        set up_x [expr {$up_nf == 1 ? $gate_x : $gate_x + 0.27}]
        shape_mos sky130_fd_pr__nfet_01v8 0.42 $length 1 $down_x $nmos_y
        shape_mos sky130_fd_pr__pfet_01v8 $up_finger 0.25 $up_nf $up_x $pmos_y
        shape_rect poly [expr {$gate_x - 0.125}] [expr {$nmos_y + 0.31}] \
            [expr {$gate_x + 0.125}] [expr {$pmos_y - $up_finger / 2.0 - 0.1}]
        set source_x [expr {$down_x - $length / 2.0 - 0.145}]
        shape_rect metal1 [expr {$source_x - 0.115}] 0.3 [expr {$source_x + 0.115}] $nmos_y
        set up_top [expr {$pmos_y + $up_finger / 2.0 - 0.1}]
        shape_rect metal1 [expr {$gate_x - 0.385}] $up_top [expr {$gate_x - 0.155}] [lindex $rail 1]
        if {$up_nf == 2} {
            # Right strip up in metal2, because the generator puts the second finger's gate
            # contact on top and a metal1 loop round the right side joins it to the first's.
            set right_x [expr {$up_x + 0.54}]
            shape_via1 $right_x [expr {$up_top - 0.3}]
            shape_via1 $right_x [expr {[::tcl::mathop::+ {*}$rail] / 2.0}]
            shape_rect metal2 [expr {$right_x - 0.16}] [expr {$up_top - 0.3}] \
                [expr {$right_x + 0.16}] [lindex $rail 1]
            set pad_low [expr {$pmos_y - $up_finger / 2.0 - 0.435}]
            set pad_high [expr {$pmos_y + $up_finger / 2.0 + 0.435}]
            shape_rect metal1 [expr {$up_x - 0.415}] $pad_low [expr {$up_x + 1.08}] [expr {$pad_low + 0.23}]
            shape_rect metal1 [expr {$up_x + 0.125}] [expr {$pad_high - 0.23}] [expr {$up_x + 1.08}] $pad_high
            shape_rect metal1 [expr {$up_x + 0.85}] $pad_low [expr {$up_x + 1.08}] $pad_high
        }
        shape_via1 $out_x $nmos_y
        shape_via1 $out_x $pmos_y

        # gate contacts and their tracks
        shape_gate_contact $in_x $track_a
        shape_gate_contact $gate_x $track_b
        shape_rect metal1 [expr {$input_x($bit) - 0.16}] [expr {$track_a - 0.15}] \
            [expr {$in_x + 0.16}] [expr {$track_a + 0.15}]
        shape_rect metal1 [expr {$in_x + 0.06}] [expr {$track_b - 0.15}] \
            [expr {$gate_x + 0.16}] [expr {$track_b + 0.15}]
        shape_via1 $input_x($bit) $track_a
        shape_rect metal2 [expr {$input_x($bit) - 0.15}] 0 [expr {$input_x($bit) + 0.15}] $track_a

        # Bypass right of the output line, its top plate brought down to the strap row
        if {$mim > 0} {
            set mim_x [expr {$out_x + 1.0}]
            box ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
            magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $mim l $mim]
            set mim_size($bit) $mim
            set mim_left($bit) $mim_x
            set mim_right [expr {$mim_x + $mim + 1.86}]
            set pad_x0 [expr {$mim_x + 1.0}]
            set pad_x1 [expr {$mim_x + 3.0}]
            shape_rect metal4 $pad_x0 [expr {$strap_y - 0.7}] $pad_x1 [expr {$mim_y + 1.0}]
            shape_rect metal3 $pad_x0 [expr {$strap_y - 0.7}] $pad_x1 [expr {$strap_y + 0.7}]
            shape_rect via3 [expr {$pad_x0 + 0.2}] [expr {$strap_y - 0.5}] \
                [expr {$pad_x1 - 0.2}] [expr {$strap_y + 0.5}]
            shape_rect metal2 [expr {$out_x - 0.16}] [expr {$strap_y - 0.7}] $pad_x1 \
                [expr {$strap_y + 0.7}]
            shape_rect via2 [expr {$pad_x0 + 0.2}] [expr {$strap_y - 0.5}] \
                [expr {$pad_x1 - 0.2}] [expr {$strap_y + 0.5}]
        }

        set start [expr {$out_x + ($up_nf == 2 ? 1.4 : 0.9)}]
    }
    set well_right [expr {$start + 3.6}]

    # VDD pad at the bottom edge, up to the rail
    set vdd_x0 [expr {$start + 0.5}]
    set vdd_x1 [expr {$start + 2.5}]
    set width [expr {max($vdd_x1, $mim_right) + 1.5}]
    set height [expr {$mim_y + 9.9 + 2.5}]

    # n-well, its VDD rail and the substrate ring
    lassign $rail rail_low rail_high
    shape_rect nwell $well_left 6.3 $well_right 12.8
    set rail_x0 [expr {$well_left + 0.4}]
    set rail_x1 [expr {$well_right - 0.4}]
    foreach layer {nsd li metal1} {
        shape_rect $layer $rail_x0 $rail_low $rail_x1 $rail_high
    }
    foreach contact {nsc viali} {
        shape_rect $contact [expr {$rail_x0 + 0.3}] [expr {$rail_low + 0.165}] \
            [expr {$rail_x1 - 0.3}] [expr {$rail_low + 0.335}]
    }
    shape_rect metal2 $vdd_x0 0 $vdd_x1 $rail_high
    shape_rect via1 [expr {$vdd_x0 + 0.1}] [expr {$rail_low + 0.12}] [expr {$vdd_x1 - 0.1}] \
        [expr {$rail_high - 0.12}]


    # substrate ring
    shape_ring $width $height $ring
    set top_ring [expr {$height - $ring}]

    # Bypass bottom plates up to the top side of the ring, which is also the VSS pad
    foreach bit [array names mim_size] {
        set x0 [expr {$mim_left($bit) + 1.0}]
        set x1 [expr {$x0 + 2.0}]
        set plate_top [expr {$mim_y + $mim_size($bit) + 0.4}]
        shape_rect metal3 $x0 [expr {$plate_top - 0.9}] $x1 [expr {$height - 0.3}]
        shape_rect metal2 $x0 [expr {$height - 2.0}] $x1 $height
        shape_rect via2 [expr {$x0 + 0.2}] [expr {$height - 1.9}] [expr {$x1 - 0.2}] \
            [expr {$height - 1.3}]
        shape_rect via1 [expr {$x0 + 0.2}] [expr {$top_ring + 0.12}] [expr {$x1 - 0.2}] \
            [expr {$height - 0.12}]
        set vss_pad [list $x0 [expr {$height - 2.0}] $x1 $height]
    }

    # GATE lines up to the top edge
    foreach bit {3 2 1 0} {
        shape_rect metal2 [expr {$output_x($bit) - 0.16}] $nmos_y \
            [expr {$output_x($bit) + 0.16}] $height
    }

    # ports in the order of the schematic
    set ports {}
    foreach bit {3 2 1 0} {
        set x $input_x($bit)
        lappend ports TRIM$bit [list [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5]
    }
    foreach bit {3 2 1 0} {
        set x $output_x($bit)
        lappend ports GATE$bit [list [expr {$x - 0.16}] [expr {$height - 0.5}] [expr {$x + 0.16}] $height]
    }
    lappend ports VDD [list $vdd_x0 0 $vdd_x1 2.0] VSS $vss_pad
    shape_ports $ports

    box values 0 0 0 0
    units $units_saved
}
