# Liaison macro: the core over a row of bias, driver and trim gates, the calibration tap and
# prescaler beside the match, supply straps at the sides

set liaison_top 1
source layout/core.tcl
source layout/shapes.tcl
foreach block {bias driver trim_gates prescaler tap} {
    source layout/$block.tcl
}

proc liaison_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc liaison_place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    move to ${x}um ${y}um
    select clear
}

proc liaison_port {name layer x0 y0 x1 y1 direction use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    port class $direction
    port use $use
}

# via2 centred on (x, y) with its metal2 and metal3 landing
proc liaison_via2 {x y} {
    liaison_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    liaison_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    liaison_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via3 centred on (x, y) with its metal3 and metal4 landing
proc liaison_via3 {x y} {
    liaison_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    liaison_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    liaison_rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal2 column at x up to y, then on metal3 to step_x and on metal2 again to a block's edge.
# The metal3 is 0.3 um wide, so that lines 0.7 um apart keep their spacing.
proc liaison_step {x step_x y edge_x} {
    liaison_via2 $x $y
    liaison_rect metal3 $x [expr {$y - 0.15}] $step_x [expr {$y + 0.15}]
    liaison_via2 $step_x $y
    liaison_rect metal2 [expr {$step_x - 0.2}] [expr {$y - 0.2}] $edge_x [expr {$y + 0.2}]
}

# via array over a rectangle where both metals are already drawn
proc liaison_vias {via x0 y0 x1 y1} {
    liaison_rect $via [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# Up from a block on metal2 at lower_x, across on a metal3 track, up to a core pin
proc liaison_dogleg {lower_x lower_y track pin_x0 pin_x1 pin_y} {
    set upper_x [expr {($pin_x0 + $pin_x1) / 2.0}]
    liaison_rect metal2 [expr {$lower_x - 0.2}] $lower_y [expr {$lower_x + 0.2}] $track
    liaison_via2 $lower_x $track
    liaison_rect metal3 [expr {min($lower_x, $upper_x) - 0.25}] [expr {$track - 0.25}] \
        [expr {max($lower_x, $upper_x) + 0.25}] [expr {$track + 0.25}]
    liaison_via2 $upper_x $track
    liaison_rect metal2 $pin_x0 [expr {$track - 0.2}] $pin_x1 $pin_y
}

proc draw_liaison {} {
    draw_core
    draw_bias
    draw_driver
    draw_trim_gates
    draw_prescaler
    draw_tap
    load liaison
    units microns

    set width 250.0
    set height 230.0

    # placement
    # The core sits at the top. The row under it keeps a channel on each side for the supply
    # straps and VG, and a gap above it for the metal3 tracks into the core's pins. The bias
    # fills the top right of its room, so its outputs leave straight into the gap and its
    # SLEEP inputs face the driver.
    set core_x 12.0
    set core_y 100.0
    set bias_x 18.4
    set bias_y 16.0
    set driver_x 134.0
    set gates_x 164.0
    set row_y 10.0
    liaison_place core $core_x $core_y
    liaison_place bias $bias_x $bias_y
    liaison_place driver $driver_x $row_y
    liaison_place trim_gates $gates_x $row_y
    # The tap sits left of the match with its MIM's metal3 1.34 um from the capm of Cc
    # (capm.11), the prescaler abutted on its left so that CLK, ENABLE_B and the supplies meet
    # at the shared edge. The tap's bias resistor lies over the prescaler.
    set tap_x 79.8
    set calibration_y [expr {$core_y + 105.4}]
    set prescaler_x [expr {$tap_x - $::prescaler_width}]
    liaison_place prescaler $prescaler_x $calibration_y
    liaison_place tap [expr {$tap_x + $::tap_left}] $calibration_y
    set bias_top [expr {$bias_y + 76.0}]
    set driver_top [expr {$row_y + 14.0}]
    set gates_top [expr {$row_y + 28.2}]

    # supply straps on metal4, full height
    liaison_rect metal4 0 0 6.0 $height
    liaison_rect metal4 [expr {$width - 6.0}] 0 $width $height

    # VDD rail under the row, VSS rail over it
    set vdd_rail {4.0 8.0}
    set vss_rail {92.4 94.4}
    lassign $vdd_rail vdd_low vdd_high
    lassign $vss_rail vss_low vss_high
    liaison_rect metal3 0 $vdd_low [expr {$gates_x + 42.0}] $vdd_high
    liaison_vias via3 0 $vdd_low 6.0 $vdd_high
    liaison_rect metal3 $bias_x $vss_low $width $vss_high
    liaison_vias via3 [expr {$width - 6.0}] $vss_low $width $vss_high

    # block supplies: VDD pads down to the rail, VSS pads up to theirs
    foreach {x0 x1 y} [list [expr {$bias_x + 1.0}] [expr {$bias_x + 3.0}] $bias_y \
                           [expr {$driver_x + 20.5}] [expr {$driver_x + 22.5}] $row_y \
                           [expr {$gates_x + 39.04}] [expr {$gates_x + 41.04}] $row_y] {
        liaison_rect metal2 $x0 $vdd_low $x1 [expr {$y + 1.0}]
        liaison_vias via2 $x0 $vdd_low $x1 $vdd_high
    }
    foreach {x0 x1 y} [list [expr {$bias_x + 1.0}] [expr {$bias_x + 3.0}] $bias_top \
                           [expr {$driver_x + 0.5}] [expr {$driver_x + 2.5}] $driver_top \
                           [expr {$gates_x + 25.905}] [expr {$gates_x + 27.905}] $gates_top] {
        liaison_rect metal2 $x0 [expr {$y - 1.0}] $x1 $vss_high
        liaison_vias via2 $x0 $vss_low $x1 $vss_high
    }

    # Core VSS: its metal1 bus carried right and stacked up into the strap
    set bus_low [expr {$core_y + 1.5}]
    set bus_high [expr {$core_y + 4.5}]
    set strap_x [expr {$width - 6.0}]
    liaison_rect metal1 [expr {$core_x + 220.0}] $bus_low [expr {$strap_x + 2.0}] $bus_high
    liaison_rect metal2 [expr {$core_x + 230.0}] $bus_low [expr {$strap_x + 2.0}] $bus_high
    liaison_vias via1 [expr {$core_x + 230.0}] $bus_low [expr {$core_x + 231.5}] $bus_high
    liaison_rect metal3 $strap_x $bus_low $width $bus_high
    liaison_vias via2 $strap_x $bus_low [expr {$strap_x + 2.0}] $bus_high
    liaison_vias via3 [expr {$strap_x + 2.5}] $bus_low $width $bus_high

    # Signals into the core: metal3 tracks in the gap between the VSS rail and the core
    set tracks {95.0 95.9 96.8 97.7 98.6}
    set pin_y [expr {$core_y + 0.5}]
    set key_pin [expr {$core_x + 98.3}]
    liaison_dogleg [expr {$driver_x + 18.49}] [expr {$driver_top - 0.5}] [lindex $tracks 0] \
        $key_pin [expr {$key_pin + 1.2}] $pin_y
    # GATE3 to GATE0 leave the trim gates in the reverse order of the core's TRIM pins
    set gate_lines {37.64 0 186.1 23.905 1 191.1 14.17 2 198.1 6.535 3 209.1}
    foreach {line track pin} $gate_lines {
        set pin_x0 [expr {$core_x + $pin}]
        liaison_dogleg [expr {$gates_x + $line}] [expr {$gates_top - 0.5}] [lindex $tracks $track] \
            $pin_x0 [expr {$pin_x0 + 1.0}] $pin_y
    }

    # bias outputs: NB straight up, VPU over the row to the far end of the core, VG round to
    # the left channel
    liaison_dogleg [expr {$bias_x + 46.87}] [expr {$bias_top - 0.5}] [lindex $tracks 2] \
        [expr {$core_x + 48.4}] [expr {$core_x + 49.6}] $pin_y
    liaison_dogleg [expr {$bias_x + 61.21}] [expr {$bias_top - 0.5}] [lindex $tracks 4] \
        [expr {$core_x + 227.9}] [expr {$core_x + 228.9}] $pin_y
    set vg_pin_y0 [expr {$core_y + 69.4}]
    set vg_pin_y1 [expr {$core_y + 72.2}]
    liaison_dogleg [expr {$bias_x + 95.18}] [expr {$bias_top - 0.5}] [lindex $tracks 1] \
        8.5 9.5 $vg_pin_y1
    liaison_rect metal2 8.5 $vg_pin_y0 [expr {$core_x + 0.5}] $vg_pin_y1

    # SLEEP and SLEEP_B down the gap between the bias and the driver
    set gap_x [expr {$bias_x + 111.6}]
    foreach {bias_pin driver_pin x} [list 45.0 5.0 131.0 46.0 6.6 132.5] {
        set y0 [expr {$row_y + $driver_pin}]
        set y1 [expr {$bias_y + $bias_pin}]
        liaison_rect metal2 [expr {$gap_x - 0.3}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        liaison_rect metal2 [expr {$x - 0.2}] [expr {$y0 - 0.15}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]
        liaison_rect metal2 [expr {$x - 0.2}] [expr {$y0 - 0.15}] [expr {$driver_x + 0.3}] [expr {$y0 + 0.15}]
    }

    # Calibration lines to the top left
    # CAL_EN and DIV cross the IREF pin and its shields on metal4 over the VDD rail, which
    # screens them from IREF, and climb the left channel on metal2 under the VDD strap. There
    # DIV runs 5.7 um left of VG's riser, with a VSS shield between them, and far from NB and
    # VPU. SLEEP_B joins them on metal3 under the bias, where it crosses IREF unscreened,
    # because it moves only with PD.
    set cal_pin 26.5
    set div_pin 30.0
    set cal_track 5.4
    set div_track 6.6
    set cal_turn 7.4
    set div_turn 8.8
    set cal_column 1.4
    set div_column 2.8
    set sleep_column 4.2
    set shield_column 6.6
    set sleep_track 12.8
    # heights of the prescaler's CAL_EN, DIV and SLEEP_B tracks at its left edge
    set cal_top [expr {$calibration_y + [dict get $::gate_tracks CAL_EN]}]
    set div_top [expr {$calibration_y + [dict get $::gate_tracks low_a]}]
    set sleep_top [expr {$calibration_y + [dict get $::gate_tracks SLEEP_B]}]
    set block_left [expr {$prescaler_x + 0.25}]
    set step_x [expr {$prescaler_x - 1.5}]
    foreach {pin track turn riser column top} [list \
            $cal_pin $cal_track $cal_turn 9.9 $cal_column $cal_top \
            $div_pin $div_track $div_turn 11.3 $div_column $div_top] {
        liaison_rect metal2 [expr {$pin - 0.25}] 0 [expr {$pin + 0.25}] 1.8
        liaison_via2 $pin 1.6
        liaison_via3 $pin 2.6
        liaison_rect metal3 [expr {$pin - 0.25}] 1.35 [expr {$pin + 0.25}] 2.9
        liaison_rect metal4 [expr {$pin - 0.3}] 2.3 [expr {$pin + 0.3}] [expr {$track + 0.3}]
        liaison_rect metal4 $turn [expr {$track - 0.3}] $pin [expr {$track + 0.3}]
        liaison_rect metal4 [expr {$turn - 0.3}] [expr {$track - 0.3}] [expr {$turn + 0.3}] \
            [expr {$riser - 0.85}]
        liaison_via3 $turn [expr {$riser - 1.15}]
        liaison_rect metal3 [expr {$turn - 0.25}] [expr {$riser - 1.15}] [expr {$turn + 0.25}] $riser
        liaison_via2 $turn $riser
        liaison_rect metal2 [expr {$column - 0.2}] [expr {$riser - 0.2}] $turn [expr {$riser + 0.2}]
        liaison_rect metal2 [expr {$column - 0.2}] [expr {$riser - 0.2}] [expr {$column + 0.2}] $top
        liaison_step $column [expr {$step_x + 1.0}] $top $block_left
    }

    # SLEEP_B off the driver's riser, under the bias on metal3
    set sleep_x 132.5
    set sleep_via [expr {$bias_y + 1.2}]
    liaison_via2 $sleep_x $sleep_via
    liaison_rect metal3 [expr {$sleep_x - 0.25}] [expr {$sleep_track - 0.2}] \
        [expr {$sleep_x + 0.25}] $sleep_via
    liaison_rect metal3 [expr {$sleep_column - 0.25}] [expr {$sleep_track - 0.2}] \
        [expr {$sleep_x + 0.25}] [expr {$sleep_track + 0.2}]
    liaison_via2 $sleep_column $sleep_track
    liaison_rect metal2 [expr {$sleep_column - 0.2}] $sleep_track [expr {$sleep_column + 0.2}] \
        $sleep_top
    liaison_step $sleep_column $step_x $sleep_top $block_left

    # calibration supplies: VDD from the strap to the prescaler's track, VSS up from the
    # core's branch to the ring
    set vdd_y [expr {$calibration_y + [dict get $::gate_tracks VDD]}]
    liaison_rect metal2 3.0 [expr {$vdd_y - 0.25}] $block_left [expr {$vdd_y + 0.25}]
    liaison_via2 3.5 $vdd_y
    liaison_via3 4.5 $vdd_y
    liaison_rect metal3 3.25 [expr {$vdd_y - 0.25}] 4.8 [expr {$vdd_y + 0.25}]
    set ring_x [expr {$prescaler_x + 8.0}]
    liaison_rect metal2 $ring_x [expr {$core_y + 104.0}] [expr {$ring_x + 3.0}] \
        [expr {$calibration_y + 0.5}]
    liaison_rect via1 [expr {$ring_x + 0.2}] [expr {$calibration_y + 0.12}] [expr {$ring_x + 2.8}] \
        [expr {$calibration_y + 0.38}]

    # LX from the top plate of Cc along metal4 onto the strip of the tap's MIM plate
    lassign $::tap_lx strip_x strip_low strip_high
    liaison_rect metal4 [expr {$tap_x + $strip_x}] [expr {$calibration_y + $strip_low}] \
        [expr {$core_x + 87.6}] [expr {$calibration_y + $strip_high}]

    # VSS shield beside VG, tied to the core's VSS branch to the match
    set branch_low [expr {$core_y + 101.9}]
    set branch_high [expr {$core_y + 104.7}]
    liaison_rect metal2 [expr {$shield_column - 0.2}] 12.0 [expr {$shield_column + 0.2}] $branch_high
    liaison_rect metal2 [expr {$shield_column - 0.2}] $branch_low [expr {$core_x + 0.5}] $branch_high

    # LX from the top plate of Cc, ANT from the match's pad, both up to the top edge on metal4
    set lx {100.0 106.0}
    set ant {107.1 113.1}
    lassign $lx lx_x0 lx_x1
    lassign $ant ant_x0 ant_x1
    liaison_rect metal4 $lx_x0 [expr {$core_y + 122.0}] $lx_x1 $height
    set ant_y [expr {$core_y + 126.36}]
    # a wide metal4 needs 0.4 um to the plate of Cc
    liaison_rect metal4 $ant_x0 [expr {$ant_y + 0.05}] $ant_x1 $height
    liaison_rect via3 [expr {$ant_x0 + 0.2}] [expr {$ant_y + 0.15}] [expr {$ant_x1 - 0.2}] \
        [expr {$ant_y + 0.85}]

    # IREF and its shields down from the bias, which ties the shields to its ring
    set shields {}
    foreach x {3.6 5.2} {
        set x [expr {$bias_x + $x}]
        liaison_rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$bias_y + 0.5}]
        lappend shields $x
    }
    set iref_x [expr {$bias_x + 4.4}]
    liaison_rect metal2 [expr {$iref_x - 0.2}] 0 [expr {$iref_x + 0.2}] [expr {$bias_y + 0.5}]

    # pins on the bottom edge, widened under the blocks
    set bottom_pins [list \
        DATA [expr {$driver_x + 14.1}] \
        PD [expr {$driver_x + 16.6}] \
        TRIM3 [expr {$gates_x + 2.3}] \
        TRIM2 [expr {$gates_x + 8.235}] \
        TRIM1 [expr {$gates_x + 15.37}] \
        TRIM0 [expr {$gates_x + 25.105}]]
    foreach {name x} $bottom_pins {
        liaison_rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$row_y + 0.5}]
        set pin_x($name) $x
    }

    # ports in the order of the schematic
    set pin_x(CAL_EN) $cal_pin
    foreach name {DATA PD TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN} {
        set x $pin_x($name)
        liaison_port $name metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0 input signal
    }
    liaison_port IREF metal2 [expr {$iref_x - 0.2}] 0 [expr {$iref_x + 0.2}] 1.0 inout analog
    liaison_port ANT metal4 $ant_x0 [expr {$height - 1.0}] $ant_x1 $height inout analog
    liaison_port LX metal4 $lx_x0 [expr {$height - 1.0}] $lx_x1 $height inout analog
    liaison_port DIV metal2 [expr {$div_pin - 0.25}] 0 [expr {$div_pin + 0.25}] 1.0 output signal
    liaison_port VDD metal4 0 0 6.0 $height inout power
    liaison_port VSS metal4 [expr {$width - 6.0}] 0 $width $height inout ground
    foreach x $shields {
        liaison_port VSS metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0 inout ground
    }
}

# The GDS is written before the DRC run, because a GDS written after it has lost the bias
# resistors' RPM implant, and they extract as generic poly.
if {[catch {
    draw_liaison
    gds write build/layout/liaison.gds
    lef write build/layout/liaison.lef -hide
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "liaison: [drc list count total] Magic DRC errors, box [box values]"
    foreach {why boxes} [drc listall why] {
        puts "liaison: $why at [lrange $boxes 0 1]"
    }
} message]} {
    puts stderr "liaison.tcl: $message"
    exit 1
}
quit -noprompt
