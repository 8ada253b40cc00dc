# Calibration prescaler: three true single-phase halvers, the enable gate and the DIV buffer

# Tracks of a halver: strip nets under the NMOS row, gate nets between the rows, strip nets
# over the PMOS row. A net on more than one height has a metal3 riser over the rows.
set halver_tracks [dict create \
    VSS 1.2 stack_low 2.0 hold_low 2.8 pre_low 3.6 out_low 4.4 \
    OUT 8.0 HOLD 8.8 CLK 9.6 PRE 10.4 \
    VSUP 14.2 stack_high 15.0 hold_high 15.8 pre_high 16.6 out_high 17.4 VDD 18.2]
set halver_width 12.8
set halver_height 19.4
set halver_rows {5.1 11.1}

proc draw_halver {} {
    global halver_tracks halver_width halver_height halver_rows
    set units_saved [lindex [units] 0]
    load halver
    units microns
    shape_reset
    dict with halver_tracks {}
    lassign $halver_rows nmos_y pmos_y
    set width $halver_width
    set height $halver_height

    # each stack's two devices side by side, their shared node on a short track
    shape_row 1.0 $nmos_y top {
        {N3 n 0.42 0.15 1} {N5 n 0.84 0.15 1} {N6 n 0.84 0.15 1} {N8 n 0.84 0.15 1}
        {N9 n 0.84 0.15 1}
    }
    shape_row 1.0 $pmos_y bottom {
        {P1 p 1 0.15 1} {P2 p 1 0.15 1} {P4 p 0.84 0.15 1} {P7 p 0.84 0.15 1}
    }

    # input stage
    shape_gate P1 0 OUT $OUT
    shape_strip P1 0 VSUP $VSUP
    shape_strip P1 1 STACK1 $stack_high
    shape_gate P2 0 CLK $CLK
    shape_strip P2 0 STACK1 $stack_high
    shape_strip P2 1 HOLD $hold_high
    shape_gate N3 0 OUT $OUT
    shape_strip N3 0 HOLD $hold_low
    shape_strip_ring N3 1

    # precharge stage
    shape_gate P4 0 CLK $CLK
    shape_strip P4 0 VSUP $VSUP
    shape_strip P4 1 PRE $pre_high
    shape_gate N5 0 HOLD $HOLD
    shape_strip N5 0 PRE $pre_low
    shape_strip N5 1 STACK2 $stack_low
    shape_gate N6 0 CLK $CLK
    shape_strip N6 0 STACK2 $stack_low
    shape_strip_ring N6 1

    # output stage
    shape_gate P7 0 PRE $PRE
    shape_strip P7 0 VSUP $VSUP
    shape_strip P7 1 OUT $out_high
    shape_gate N8 0 CLK $CLK
    shape_strip N8 0 OUT $out_low
    shape_strip N8 1 STACK3 $stack_low
    shape_gate N9 0 PRE $PRE
    shape_strip N9 0 STACK3 $stack_low
    shape_strip_ring N9 1

    # rings to the supplies
    foreach name {N3 N5 N6 N8 N9} {
        shape_tie $name VSS $VSS
    }
    foreach name {P1 P2 P4 P7} {
        shape_tie $name VDD $VDD
    }

    # risers, clear of the gate columns
    shape_riser OUT 9.6 [list $out_low $OUT $out_high]
    shape_riser PRE 10.4 [list $pre_low $PRE $pre_high]
    shape_riser HOLD 11.2 [list $hold_low $HOLD $hold_high]

    # Supplies run across both edges, so that abutted halvers share them. CLK comes in on the
    # left and OUT leaves on the right.
    set right [expr {$width - 0.25}]
    foreach {net y} [list VSUP $VSUP VDD $VDD] {
        shape_reach $net 0.25 $y
        shape_reach $net $right $y
    }
    shape_land VSS 0.25 $VSS
    shape_reach CLK 0.25 $CLK
    shape_reach OUT $right $OUT
    shape_paint_tracks

    shape_ring $width $height 0.5

    set ports {}
    foreach {name x0} [list CLK 0 OUT [expr {$width - 0.5}] VSUP 0 VDD 0 VSS 0] {
        set y [dict get $halver_tracks $name]
        lappend ports $name [list $x0 [expr {$y - 0.25}] [expr {$x0 + 0.5}] [expr {$y + 0.25}]]
    }
    shape_ports $ports

    box values 0 0 0 0
    units $units_saved
}

# Tracks of the enable gate, output gate and buffer, left of the halvers. EIGHTH, VDIV and VDD
# meet the last halver's tracks at the same heights.
set gate_tracks [dict create \
    VSS 1.2 low_a 2.0 enable_b_low 2.8 enable_low 3.6 div_b_low 4.4 \
    EIGHTH 8.0 ENABLE 8.7 DIV_B 9.4 CAL_EN 10.1 SLEEP_B 10.8 ENABLE_B 11.5 \
    VDIV 14.2 enable_b_high 15.0 enable_high 15.8 div_b_high 16.6 div_high 17.4 VDD 18.2]
set gate_rows {5.1 12.0}
set gate_width 22.4

proc draw_prescaler {} {
    global gate_tracks gate_rows gate_width halver_width halver_height
    draw_halver
    set units_saved [lindex [units] 0]
    load prescaler
    units microns
    shape_reset
    dict with gate_tracks {}
    lassign $gate_rows nmos_y pmos_y
    set height $halver_height

    # The output side is on the left, where DIV leaves for its pin, and the enable gate and
    # the supply switch sit next to the halvers they feed.
    shape_row 0.8 $nmos_y top {
        {BUFN_A n 1 0.15 1} {BUFN_B n 1 0.15 1} {OGN2 n 0.84 0.15 1} {OGN1 n 0.84 0.15 1}
        {ENIN n 0.42 0.15 1} {ENN2 n 0.42 0.15 1} {ENN1 n 0.42 0.15 1}
    }
    shape_row 0.8 $pmos_y bottom {
        {BUFP_A p 2 0.25 1} {BUFP_B p 2 0.25 1} {OGP2 p 0.84 0.25 1} {OGP1 p 0.84 0.25 1}
        {ENIP p 0.84 0.25 1} {ENP2 p 0.84 0.25 1} {ENP1 p 0.84 0.25 1}
        {HEAD_A p 2 0.25 1} {HEAD_B p 2 0.25 1}
    }

    # enable gate
    shape_gate ENN1 0 CAL_EN $CAL_EN
    shape_strip ENN1 0 ENABLE_STACK $low_a
    shape_strip ENN1 1 ENABLE_B $enable_b_low
    shape_gate ENN2 0 SLEEP_B $SLEEP_B
    shape_strip_ring ENN2 0
    shape_strip ENN2 1 ENABLE_STACK $low_a
    shape_gate ENP1 0 CAL_EN $CAL_EN
    shape_strip_ring ENP1 0
    shape_strip ENP1 1 ENABLE_B $enable_b_high
    shape_gate ENP2 0 SLEEP_B $SLEEP_B
    shape_strip_ring ENP2 0
    shape_strip ENP2 1 ENABLE_B $enable_b_high
    shape_gate ENIN 0 ENABLE_B $ENABLE_B
    shape_strip_ring ENIN 0
    shape_strip ENIN 1 ENABLE $enable_low
    shape_gate ENIP 0 ENABLE_B $ENABLE_B
    shape_strip_ring ENIP 0
    shape_strip ENIP 1 ENABLE $enable_high

    # supply switch
    foreach name {HEAD_A HEAD_B} {
        shape_gate $name 0 ENABLE_B $ENABLE_B
        shape_strip_ring $name 0
        shape_strip $name 1 VDIV $VDIV
    }

    # output gate
    shape_gate OGN1 0 EIGHTH $EIGHTH
    shape_strip OGN1 0 OUT_STACK $low_a
    shape_strip OGN1 1 DIV_B $div_b_low
    shape_gate OGN2 0 ENABLE $ENABLE
    shape_strip_ring OGN2 0
    shape_strip OGN2 1 OUT_STACK $low_a
    shape_gate OGP1 0 EIGHTH $EIGHTH
    # the two EIGHTH columns land side by side, so their landings are joined
    shape_rect metal1 [lindex [dict get $::shape_dev(OGN1) gates] 0] [expr {$EIGHTH - 0.19}] \
        [lindex [dict get $::shape_dev(OGP1) gates] 0] [expr {$EIGHTH + 0.19}]
    shape_strip_ring OGP1 0
    shape_strip OGP1 1 DIV_B $div_b_high
    shape_gate OGP2 0 ENABLE $ENABLE
    shape_strip_ring OGP2 0
    shape_strip OGP2 1 DIV_B $div_b_high

    # buffer
    foreach name {BUFN_A BUFN_B} {
        shape_gate $name 0 DIV_B $DIV_B
        shape_strip $name 0 DIV $low_a
        shape_strip_ring $name 1
    }
    foreach name {BUFP_A BUFP_B} {
        shape_gate $name 0 DIV_B $DIV_B
        shape_strip $name 0 DIV $div_high
        shape_strip_ring $name 1
    }

    foreach name {BUFN_A BUFN_B OGN2 OGN1 ENIN ENN2 ENN1} {
        shape_tie $name VSS $VSS
    }
    foreach name {BUFP_A BUFP_B OGP2 OGP1 ENIP ENP2 ENP1 HEAD_A HEAD_B} {
        shape_tie $name VDD $VDD
    }

    # risers
    shape_riser DIV_B 6.6 [list $div_b_low $DIV_B $div_b_high]
    shape_riser ENABLE 9.6 [list $enable_low $ENABLE $enable_high]
    shape_riser ENABLE_B 14.0 [list $enable_b_low $ENABLE_B $enable_b_high]
    shape_riser DIV 0.3 [list $low_a $div_high]

    # Halvers mirrored, so that the chain runs from the tap on the right toward DIV on the left
    set x $gate_width
    set clock_heights [list [dict get $::halver_tracks OUT] [dict get $::halver_tracks CLK]]
    foreach stage {3 2 1} {
        box values ${x}um 0um ${x}um 0um
        getcell halver
        sideways
        move to ${x}um 0um
        select clear
        set x [expr {$x + $halver_width}]
        if {$stage > 1} {
            # OUT of the next halver to the right into this one's CLK
            lassign $clock_heights out clock
            shape_rect metal3 [expr {$x - 0.55}] [expr {$out - 0.25}] [expr {$x + 0.55}] \
                [expr {$clock + 0.25}]
            foreach {via_x via_y} [list [expr {$x - 0.3}] $clock [expr {$x + 0.3}] $out] {
                shape_rect via2 [expr {$via_x - 0.14}] [expr {$via_y - 0.14}] \
                    [expr {$via_x + 0.14}] [expr {$via_y + 0.14}]
            }
        }
    }
    set width $x
    set ::prescaler_width $width

    # ENABLE_B on metal3 under the halvers' risers, out to the tap on the right
    set enable_y 0.85
    shape_rect metal3 13.75 [expr {$enable_y - 0.25}] $width [expr {$enable_y + 0.25}]
    shape_rect metal3 13.75 [expr {$enable_y - 0.25}] 14.25 $enable_b_low

    # Tracks that meet the halvers' at the edge; inputs and DIV out on the left
    foreach {net y} [list EIGHTH $EIGHTH VDIV $VDIV VDD $VDD] {
        shape_reach $net [expr {$gate_width - 0.25}] $y
    }
    foreach {net y} [list CAL_EN $CAL_EN SLEEP_B $SLEEP_B DIV $low_a VDD $VDD] {
        shape_reach $net 0.25 $y
    }
    shape_land VSS 0.25 $VSS
    shape_paint_tracks

    shape_ring $gate_width $height 0.5

    set ports {}
    foreach {name y} [list CAL_EN $CAL_EN SLEEP_B $SLEEP_B] {
        lappend ports $name [list 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]]
    }
    set clock [lindex $clock_heights 1]
    lappend ports CLK [list [expr {$width - 0.5}] [expr {$clock - 0.25}] $width [expr {$clock + 0.25}]]
    lappend ports DIV [list 0 [expr {$low_a - 0.25}] 0.5 [expr {$low_a + 0.25}]]
    lappend ports VDD [list 0 [expr {$VDD - 0.25}] 0.5 [expr {$VDD + 0.25}]]
    lappend ports VSS [list 0 [expr {$VSS - 0.25}] 0.5 [expr {$VSS + 0.25}]]
    shape_ports $ports
    box values [expr {$width - 0.5}]um [expr {$enable_y - 0.25}]um ${width}um [expr {$enable_y + 0.25}]um
    label ENABLE_B FreeSans 0.5 0 0 0 c metal3
    port make

    box values 0 0 0 0
    units $units_saved
}
