# Keying and sleep logic: six gate columns between a VSS ring and an n-well VDD rail

proc draw_driver {} {
    set units_saved [lindex [units] 0]
    load driver
    units microns

    set width 24.0
    set height 14.0
    set ring 0.5

    # Rows: NMOS centres, the three gate tracks, PMOS centres, the n-tap rail
    set nmos_y 3.0
    set track_a 5.0
    set track_b 5.8
    set track_c 6.6
    set pmos_y 9.0
    set rail {11.8 12.3}
    set well {1.6 6.3 22.8 12.8}

    # Columns, left to right, as gate input, NMOS and PMOS (w, nf)
    # The sleep buffers sit on the left edge, where SLEEP and SLEEP_B leave for the bias.
    set columns {
        sleep_b 3.0 {1 1} {2 1}
        sleep 6.0 {1 1} {2 1}
        pd 9.0 {0.5 1} {1 1}
        nand_pd 12.0 {1 1} {2 1}
        nand_data 15.0 {1 1} {2 1}
        key 18.5 {2 1} {4 2}
    }
    foreach {column x nmos pmos} $columns {
        set column_x($column) $x
        lassign $nmos nmos_w($column)
        lassign $pmos total nf
        # the generator takes the width of one finger
        set pmos_nf($column) $nf
        set pmos_w($column) [expr {$total / $nf}]
        # a two-finger PMOS has its gate column on its first finger
        set gate_x($column) [expr {$pmos_nf($column) == 1 ? $x : $x - 0.27}]
        shape_mos sky130_fd_pr__nfet_01v8 $nmos_w($column) 0.15 1 $gate_x($column) $nmos_y
        shape_mos sky130_fd_pr__pfet_01v8 $pmos_w($column) 0.25 $nf $x $pmos_y

        # gate bridge between the rows
        set bridge_low [expr {$nmos_y + $nmos_w($column) / 2.0 + 0.1}]
        set bridge_high [expr {$pmos_y - $pmos_w($column) / 2.0 - 0.1}]
        shape_rect poly [expr {$gate_x($column) - 0.125}] $bridge_low \
            [expr {$gate_x($column) + 0.125}] $bridge_high
    }

    # n-well, its VDD rail and the substrate ring
    lassign $well wx0 wy0 wx1 wy1
    shape_rect nwell $wx0 $wy0 $wx1 $wy1
    lassign $rail rail_low rail_high
    shape_rect nsd 2.0 $rail_low 22.4 $rail_high
    shape_rect li 2.0 $rail_low 22.4 $rail_high
    shape_rect metal1 2.0 $rail_low 22.4 $rail_high
    foreach contact {nsc viali} {
        shape_rect $contact 2.3 [expr {$rail_low + 0.165}] 22.1 [expr {$rail_low + 0.335}]
    }

    # substrate ring
    shape_ring $width $height $ring
    set top_ring [expr {$height - $ring}]

    # Sources to the rails. Every left strip is a source except in the NAND's upper NMOS,
    # whose left strip is the stack node.
    foreach {column x nmos pmos} $columns {
        set nx [expr {$gate_x($column) - 0.22}]
        if {$column ne "nand_data"} {
            shape_rect metal1 [expr {$nx - 0.115}] 0.3 [expr {$nx + 0.115}] $nmos_y
        }
        set top [expr {$pmos_y + $pmos_w($column) / 2.0 - 0.1}]
        if {$pmos_nf($column) == 1} {
            set px [expr {$x - 0.27}]
            shape_rect metal1 [expr {$px - 0.115}] $top [expr {$px + 0.115}] $rail_high
        } else {
            # Left strip straight up, right strip up in metal2, because the generator puts the
            # second finger's gate contact on top and a metal1 loop round the right side joins
            # it to the first finger's.
            shape_rect metal1 [expr {$x - 0.655}] $top [expr {$x - 0.425}] $rail_high
            set sx [expr {$x + 0.54}]
            shape_via1 $sx [expr {$top - 0.3}]
            shape_via1 $sx [expr {($rail_low + $rail_high) / 2.0}]
            shape_rect metal2 [expr {$sx - 0.16}] [expr {$top - 0.3}] [expr {$sx + 0.16}] $rail_high
            set half [expr {$pmos_w($column) / 2.0}]
            set pad_low [expr {$pmos_y - $half - 0.435}]
            set pad_high [expr {$pmos_y + $half + 0.435}]
            shape_rect metal1 [expr {$x - 0.415}] $pad_low [expr {$x + 1.08}] [expr {$pad_low + 0.23}]
            shape_rect metal1 [expr {$x + 0.125}] [expr {$pad_high - 0.23}] [expr {$x + 1.08}] $pad_high
            shape_rect metal1 [expr {$x + 0.85}] $pad_low [expr {$x + 1.08}] $pad_high
        }
    }

    # NAND stack node between the two series NMOS
    shape_rect metal1 [expr {$column_x(nand_pd) + 0.105}] [expr {$nmos_y - 0.15}] \
        [expr {$column_x(nand_data) - 0.105}] [expr {$nmos_y + 0.15}]

    # Outputs: NMOS and PMOS drains joined in metal2
    foreach column {sleep_b sleep pd nand_data key} {
        set x $column_x($column)
        set nx [expr {$gate_x($column) + 0.22}]
        set px [expr {$pmos_nf($column) == 1 ? $x + 0.27 : $x}]
        shape_via1 $nx $nmos_y
        shape_via1 $px $pmos_y
        shape_rect metal2 [expr {min($nx, $px) - 0.13}] $nmos_y [expr {max($nx, $px) + 0.13}] $pmos_y
    }
    set x $column_x(nand_pd)
    shape_via1 [expr {$x + 0.27}] $pmos_y
    shape_rect metal2 [expr {$x + 0.27}] [expr {$pmos_y - 0.13}] \
        [expr {$column_x(nand_data) + 0.27}] [expr {$pmos_y + 0.13}]

    # gate contacts on their tracks
    foreach {column track} [list sleep_b $track_a sleep $track_b pd $track_c \
                                nand_pd $track_b nand_data $track_a key $track_b] {
        shape_gate_contact $gate_x($column) $track
    }

    # Tracks in metal1, each from the metal2 that feeds it to the gates it drives.
    # PD comes in right of DATA, in the order of the macro's pins, on a track of its own.
    set sleep_exit 1.2
    set data_x [expr {$column_x(nand_data) - 0.9}]
    set pd_x [expr {$column_x(nand_data) + 1.6}]
    set tracks [list \
        $track_a $sleep_exit [expr {$column_x(sleep) + 0.22}] \
        $track_c $column_x(pd) $pd_x \
        $track_a $data_x $column_x(nand_data) \
        $track_b $column_x(sleep) $column_x(nand_pd) \
        $track_b [expr {$column_x(nand_data) + 0.22}] $gate_x(key)]
    foreach {y x0 x1} $tracks {
        shape_rect metal1 [expr {$x0 - 0.16}] [expr {$y - 0.15}] [expr {$x1 + 0.16}] [expr {$y + 0.15}]
    }
    foreach {x y} [list $sleep_exit $track_a [expr {$column_x(sleep) + 0.22}] $track_a \
                       $pd_x $track_c $data_x $track_a \
                       [expr {$column_x(pd) + 0.22}] $track_b \
                       [expr {$column_x(nand_data) + 0.22}] $track_b] {
        shape_via1 $x $y
    }

    # SLEEP and SLEEP_B out over the left side of the ring
    shape_rect metal2 0 [expr {$track_a - 0.15}] $sleep_exit [expr {$track_a + 0.15}]
    set sleep_b_y 6.6
    shape_rect metal2 0 [expr {$sleep_b_y - 0.15}] [expr {$column_x(sleep_b) + 0.35}] \
        [expr {$sleep_b_y + 0.15}]

    # DATA and PD up from the bottom edge
    foreach {x y} [list $data_x $track_a $pd_x $track_c] {
        shape_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $y
    }

    # KEY up to the top edge
    set key_x $column_x(key)
    shape_rect metal2 [expr {$key_x - 0.18}] $pmos_y [expr {$key_x + 0.16}] $height

    # VDD pad at the bottom edge, up to the rail
    set vdd_x0 20.5
    set vdd_x1 22.5
    shape_rect metal2 $vdd_x0 0 $vdd_x1 $rail_high
    shape_rect metal1 $vdd_x0 $rail_low 22.4 $rail_high
    shape_rect via1 [expr {$vdd_x0 + 0.1}] [expr {$rail_low + 0.12}] 22.3 [expr {$rail_high - 0.12}]

    # VSS pad at the top edge, on the ring
    set vss_x0 0.5
    set vss_x1 2.5
    shape_rect metal2 $vss_x0 [expr {$height - 2.0}] $vss_x1 $height
    shape_rect via1 [expr {$vss_x0 + 0.2}] [expr {$top_ring + 0.12}] [expr {$vss_x1 - 0.2}] \
        [expr {$height - 0.12}]

    # ports in the order of the schematic
    set ports [list \
        DATA [list [expr {$data_x - 0.15}] 0 [expr {$data_x + 0.15}] 0.5] \
        PD [list [expr {$pd_x - 0.15}] 0 [expr {$pd_x + 0.15}] 0.5] \
        KEY [list [expr {$key_x - 0.18}] [expr {$height - 0.5}] [expr {$key_x + 0.16}] $height] \
        SLEEP [list 0 [expr {$track_a - 0.15}] 0.5 [expr {$track_a + 0.15}]] \
        SLEEP_B [list 0 [expr {$sleep_b_y - 0.15}] 0.5 [expr {$sleep_b_y + 0.15}]] \
        VDD [list $vdd_x0 0 $vdd_x1 2.0] \
        VSS [list $vss_x0 [expr {$height - 2.0}] $vss_x1 $height]]
    shape_ports $ports

    box values 0 0 0 0
    units $units_saved
}
