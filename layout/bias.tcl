# Oscillator bias: PMOS mirror row, M1 replica and wake boost, wake timer, pull-up line, clamps

# mirror row plan, in 4/1 units of 2 uA
set bias_units [dict create reference 5 tail 12 replica 10 boost 20 pullup 1 timer 1]

proc bias_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# vertical metal1 strap, 0.26 um wide
proc bias_m1 {x y0 y1} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    bias_rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Metal2 tracks are collected per net and height and painted at the end, so that each one
# spans exactly the vias that land on it.
proc bias_land {net x y} {
    global bias_tracks
    lappend bias_tracks($net,$y) $x
    bias_m1 $x [expr {$y - 0.19}] [expr {$y + 0.19}]
    bias_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_paint_tracks {} {
    global bias_tracks
    foreach key [array names bias_tracks] {
        set y [lindex [split $key ,] 1]
        set xs [lsort -real $bias_tracks($key)]
        bias_rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }
}

# column from one track to another
proc bias_column {net x y0 y1} {
    bias_m1 $x $y0 $y1
    bias_land $net $x $y0
    bias_land $net $x $y1
}

# Guarded kit transistor of the shared shapes, with a multi-finger device's gate contacts joined
proc bias_mos {name kind w l nf x y side} {
    global bias_dev shape_dev
    shape_guarded_mos $name $kind $w $l $nf $x $y $side
    set bias_dev($name) $shape_dev($name)
    set gates [dict get $bias_dev($name) gates]
    set pad_low [dict get $bias_dev($name) pad_low]
    set pad_width [dict get $bias_dev($name) pad_width]

    # gate contacts of a multi-finger device joined
    if {$nf > 1} {
        bias_rect metal1 [expr {[lindex $gates 0] - $pad_width / 2}] $pad_low \
            [expr {[lindex $gates end] + $pad_width / 2}] [expr {$pad_low + 0.23}]
    }
}

# source or drain strip out to a track
proc bias_strip {name k net y} {
    global bias_dev
    set d $bias_dev($name)
    set x [lindex [dict get $d strips] $k]
    if {[dict get $d side] eq "top"} {
        bias_m1 $x [expr {[dict get $d diff_low] + 0.3}] $y
    } else {
        bias_m1 $x [expr {[dict get $d diff_high] - 0.3}] $y
    }
    bias_land $net $x $y
}

# strip tied to the guard ring, for a source on the bulk net
proc bias_strip_ring {name k} {
    global bias_dev
    set d $bias_dev($name)
    set x [lindex [dict get $d strips] $k]
    lassign [dict get $d ring] x0 y0 x1 y1
    if {[dict get $d side] eq "top"} {
        bias_m1 $x [expr {$y0 - 0.06}] [expr {[dict get $d diff_low] + 0.3}]
        bias_rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$y0 + 0.17}]
    } else {
        bias_m1 $x [expr {[dict get $d diff_high] - 0.3}] [expr {$y1 + 0.06}]
        bias_rect viali [expr {$x - 0.085}] [expr {$y1 - 0.17}] [expr {$x + 0.085}] $y1
    }
}

# gate out to a track
proc bias_gate {name net y} {
    global bias_dev
    set d $bias_dev($name)
    set x [lindex [dict get $d gates] 0]
    bias_m1 $x [expr {[dict get $d pad_low] + 0.115}] $y
    if {$net ne ""} {
        bias_land $net $x $y
    }
}

# guard ring tied at its left side, on the side facing the track
proc bias_tie {name net y} {
    global bias_dev
    lassign [dict get $bias_dev($name) ring] x0 y0 x1 y1
    set x [expr {$x0 + 0.085}]
    if {$y < $y0} {
        set band $y0
    } else {
        set band [expr {$y1 - 0.17}]
    }
    bias_rect viali [expr {$x - 0.085}] $band [expr {$x + 0.085}] [expr {$band + 0.17}]
    bias_m1 $x [expr {$y < $band ? $band + 0.23 : $band - 0.06}] $y
    if {$net ne ""} {
        bias_land $net $x $y
    }
}

# MIM from the kit, with a tap that carries its top plate out to a metal2 track
proc bias_mim {size x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $size l $size]
}

# metal4 from the top plate down to metal2, over a rectangle clear of the bottom plate
proc bias_plate_tap {x0 y0 x1 y1} {
    bias_rect metal3 $x0 $y0 $x1 $y1
    bias_rect metal2 $x0 $y0 $x1 $y1
    bias_rect via3 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    bias_rect via2 [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
}

# top-edge pin: a metal1 column stops under the ring and steps up to metal2 across it
proc bias_top_pin {name x y height} {
    bias_m1 $x $y [expr {$height - 0.81}]
    bias_land $name $x $y
    set via [expr {$height - 1.0}]
    bias_rect via1 [expr {$x - 0.13}] [expr {$via - 0.13}] [expr {$x + 0.13}] [expr {$via + 0.13}]
    bias_rect metal2 [expr {$x - 0.3}] [expr {$via - 0.15}] [expr {$x + 0.3}] $height
}

# point on a track reached on metal2 itself
proc bias_reach {net x y} {
    global bias_tracks
    lappend bias_tracks($net,$y) $x
}

# Devices in a row from left to right, outer edges abutted within a type and spaced between
# the types; returns the x after the last one
proc bias_row {x y side devices} {
    global bias_dev
    set previous ""
    foreach device $devices {
        lassign $device name kind w l nf
        set well [expr {$kind eq "p" ? "p" : "n"}]
        if {$previous ne ""} {
            set x [expr {$x + ($well ne $previous ? 1.2 : ($well eq "p" ? 0.0 : 0.5))}]
        }
        bias_mos $name $kind $w $l $nf [expr {$x + 0.265}] $y $side
        set x [dict get $bias_dev($name) right]
        set previous $well
    }
    return $x
}

# middle of the gap between two neighbours in a row
proc bias_gap {left right} {
    global bias_dev
    expr {([dict get $bias_dev($left) right] + [dict get $bias_dev($right) left]) / 2.0}
}

proc draw_bias {} {
    global bias_units bias_tracks bias_dev
    array unset bias_tracks
    array unset bias_dev

    load bias
    box values 0 0 0 0

    set width 111.6
    set height 76.0
    set ring 0.6

    # Substrate ring
    # Its diffusion stays 0.13 um inside the edge, so that the p+ implant around it ends on
    # the outline.
    foreach side [list [list 0 0 $width $ring] [list 0 [expr {$height - $ring}] $width $height] \
                      [list 0 0 $ring $height] [list [expr {$width - $ring}] 0 $width $height]] {
        lassign $side x0 y0 x1 y1
        bias_rect psd [expr {max($x0, 0.13)}] [expr {max($y0, 0.13)}] \
            [expr {min($x1, $width - 0.13)}] [expr {min($y1, $height - 0.13)}]
        bias_rect li $x0 $y0 $x1 $y1
        bias_rect metal1 $x0 $y0 $x1 $y1
    }
    set c0 0.28
    set c1 0.45
    foreach contact {psc viali} {
        bias_rect $contact 0.9 $c0 [expr {$width - 0.9}] $c1
        bias_rect $contact 0.9 [expr {$height - $c1}] [expr {$width - 0.9}] [expr {$height - $c0}]
        bias_rect $contact $c0 0.9 $c1 [expr {$height - 0.9}]
        bias_rect $contact [expr {$width - $c1}] 0.9 [expr {$width - $c0}] [expr {$height - 0.9}]
    }

    # ---------------------------------------------------------------- mirror row
    # Each device's units are spread evenly over the left half of the row and mirrored into
    # the right half, so every device has its centroid on the row's centre. The odd units
    # (one of the reference diode, the pull-up and timer feeds) take the three middle places.
    # With the plan above the row reads, dummies left out and the middle in brackets:
    #   B N V B R N B V B N B V B N B V R N B B V N B [P R T] B N V B B N R V B N B V B N B V B N R B V N B
    # (R reference, N tail, V replica, B boost, P pull-up, T timer).
    set half_count 0
    dict for {device count} $bias_units {
        incr half_count [expr {$count / 2}]
    }
    set slots {}
    dict for {device count} $bias_units {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend slots [list [expr {($k + 0.5) * $half_count / double($half)}] $device]
        }
    }
    set left {}
    foreach slot [lsort -real -index 0 $slots] {
        lappend left [lindex $slot 1]
    }
    set middle {}
    foreach device {pullup reference timer} {
        if {[dict get $bias_units $device] % 2} {
            lappend middle $device
        }
    }
    set row [concat dummy $left $middle [lreverse $left] dummy]
    set count [llength $row]

    set unit_pitch 1.9
    # The row is centred on a fixed x, so that the middle units and the risers between the
    # units' strips keep their places when the plan changes.
    set row_centre 53.5
    set row_x [expr {$row_centre - ($count - 1) / 2.0 * $unit_pitch}]
    set riser_grid [expr {$row_centre - 25 * $unit_pitch + 0.97}]
    set row_y 13.2
    set row_end [expr {$row_x + ($count - 1) * $unit_pitch + 1.94}]

    # Bars: gates below the row, sources and drains above it. BOOST_GATE steps by a volt
    # when the wake window closes, so a VDD line runs between its bar and MIRROR's; side by
    # side the two bars kicked MIRROR by 3 mV and NB by 9 mV. The switching drains (BOOST,
    # TIMER) take the bars furthest from the row for the same reason.
    set boost_gate_bar [expr {$row_y - 2.5}]
    set shield_bar [expr {$row_y - 1.7}]
    set mirror_bar [expr {$row_y - 0.9}]
    set vdd_bar [expr {$row_y + 5.9}]
    set drain_bar [dict create tail [expr {$vdd_bar + 0.7}] replica [expr {$vdd_bar + 1.4}] \
        pullup [expr {$vdd_bar + 2.1}] boost [expr {$vdd_bar + 2.8}] timer [expr {$vdd_bar + 3.5}]]
    set drain_net [dict create tail NB replica VG boost BOOST pullup VPU_GATE timer TIMER]

    set params [dict create w 4 l 1 nf 1 guard 0 topc 0 botc 1]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$row_x + $k * $unit_pitch}]
        box values ${x}um ${row_y}um ${x}um ${row_y}um
        magic::gencell_create sky130_fd_pr__pfet_01v8 sky130 $params

        # source on the left strip of every unit, drain on the right
        set source [expr {$x + 0.325}]
        set drain [expr {$x + 1.615}]
        set pad [expr {$x + 0.97}]
        set pad_low [expr {$row_y + 0.065}]
        set pad_high [expr {$row_y + 0.295}]
        set strip_top [expr {$row_y + 4.4}]
        bias_m1 $source $strip_top $vdd_bar
        bias_land VDD $source $vdd_bar
        set device [lindex $row $k]
        switch $device {
            dummy {
                # gate onto the source strip, drain to VDD as well
                bias_rect metal1 [expr {$source - 0.13}] $pad_low $pad $pad_high
                bias_m1 $source $pad_low [expr {$row_y + 0.6}]
                bias_m1 $drain $strip_top $vdd_bar
                bias_land VDD $drain $vdd_bar
            }
            reference {
                # diode: drain strip carried down past the gate contact to the gate bar
                bias_rect metal1 $pad $pad_low [expr {$drain + 0.13}] $pad_high
                bias_m1 $drain [expr {$row_y + 0.6}] $mirror_bar
                bias_land MIRROR $drain $mirror_bar
            }
            boost {
                bias_m1 $pad $pad_high $boost_gate_bar
                bias_land BOOST_GATE $pad $boost_gate_bar
                set y [dict get $drain_bar $device]
                bias_m1 $drain $strip_top $y
                bias_land [dict get $drain_net $device] $drain $y
            }
            default {
                bias_m1 $pad $pad_high $mirror_bar
                bias_land MIRROR $pad $mirror_bar
                set y [dict get $drain_bar $device]
                bias_m1 $drain $strip_top $y
                bias_land [dict get $drain_net $device] $drain $y
            }
        }
        # source strip onto the well tap line
        bias_rect viali [expr {$source - 0.085}] [expr {$row_y + 5.165}] \
            [expr {$source + 0.085}] [expr {$row_y + 5.335}]
    }

    # well and its tap line across the row
    bias_rect nwell $row_x $row_y $row_end [expr {$row_y + 5.75}]
    bias_rect nsd [expr {$row_x + 0.25}] [expr {$row_y + 5.0}] [expr {$row_end - 0.25}] [expr {$row_y + 5.5}]
    bias_rect li [expr {$row_x + 0.25}] [expr {$row_y + 5.0}] [expr {$row_end - 0.25}] [expr {$row_y + 5.5}]
    bias_rect nsc [expr {$row_x + 0.45}] [expr {$row_y + 5.165}] [expr {$row_end - 0.45}] [expr {$row_y + 5.335}]

    # ---------------------------------------------------------------- reference row
    # Under the mirror row, gates down and strips up towards its gate bars: the IREF gate and
    # the mirror clamp at the left end by the IREF pin, the wake timer's logic and the boost
    # copy's gate switches at the right end by the columns, so that TIMER, WAKE and WAKE_B
    # stay short.
    set sleep_b_low 1.3
    set sleep_low 2.1
    set local_low 2.9
    set iref_line 6.7
    set vdd_line 7.5
    set window_line 8.3
    set wake_line 9.1
    set mirror_line 9.9
    set ring_line 0.3
    bias_row 6.2 3.8 bottom {
        {XREFN n 1 0.5 1} {XREFP p 1 0.5 1} {XCLMIR p 1 0.25 1}
    }
    bias_row 67.6 3.8 bottom {
        {XCLTIM n 0.42 0.15 1} {XWNT n 0.42 1 1} {XWNS n 0.42 0.15 1}
        {XWPT p 0.84 1 1} {XWPS p 0.84 0.25 1}
        {XWBN n 0.42 0.15 1}
        {XWBP p 0.84 0.25 1} {XWKP p 0.84 0.25 1} {XBGP p 0.42 0.25 1}
        {XWKN n 0.42 0.15 1} {XBGN n 0.42 0.15 1}
        {XBGH p 0.42 0.25 1}
    }
    foreach {name gate source drain} [list \
        XREFN [list SLEEP_B $sleep_b_low] [list IREF $iref_line] [list MIRROR.left $mirror_line] \
        XREFP [list SLEEP $sleep_low] [list IREF $iref_line] [list MIRROR.left $mirror_line] \
        XCLMIR [list SLEEP_B $sleep_b_low] [list VDD $vdd_line] [list MIRROR.left $mirror_line] \
        XCLTIM [list SLEEP $sleep_low] ring [list TIMER $iref_line] \
        XWNT [list TIMER $local_low] ring [list WINDOW $window_line] \
        XWNS [list SLEEP $sleep_low] ring [list WINDOW $window_line] \
        XWPT [list TIMER $local_low] [list WINDOW_STACK $wake_line] [list WINDOW $window_line] \
        XWPS [list SLEEP $sleep_low] [list VDD $vdd_line] [list WINDOW_STACK $wake_line] \
        XWBN [list WINDOW $local_low] ring [list WAKE_B $window_line] \
        XWBP [list WINDOW $local_low] [list VDD $vdd_line] [list WAKE_B $window_line] \
        XWKP [list WAKE_B $local_low] [list VDD $vdd_line] [list WAKE $wake_line] \
        XBGP [list WAKE_B $local_low] [list MIRROR.right $mirror_line] [list BOOST_GATE $boost_gate_bar] \
        XWKN [list WAKE_B $local_low] ring [list WAKE $wake_line] \
        XBGN [list WAKE $local_low] [list MIRROR.right $mirror_line] [list BOOST_GATE $boost_gate_bar] \
        XBGH [list WAKE $local_low] [list VDD $vdd_line] [list BOOST_GATE $boost_gate_bar]] {
        bias_gate $name {*}$gate
        if {$source eq "ring"} {
            bias_strip_ring $name 0
        } else {
            bias_strip $name 0 {*}$source
        }
        bias_strip $name 1 {*}$drain
        if {$name in {XREFP XCLMIR XWPT XWPS XWBP XWKP XBGP XBGH}} {
            bias_tie $name VDD $vdd_line
        } else {
            bias_tie $name "" $ring_line
        }
    }

    # gate lines joined to the drains through the gaps
    bias_column TIMER [bias_gap XWNS XWPT] $local_low $iref_line
    bias_column WINDOW [bias_gap XWPS XWBN] $local_low $window_line
    bias_column WAKE_B [bias_gap XBGP XWKN] $local_low $window_line
    bias_column WAKE [bias_gap XBGN XBGH] $local_low $wake_line

    # Each end's MIRROR line climbs to the gate bar at the pad of a unit on MIRROR, clear
    # of the BOOST_GATE drops.
    set drops {}
    foreach name {XBGP XBGN XBGH} {
        lappend drops [lindex [dict get $bias_dev($name) strips] 1]
    }
    foreach {key target} [list MIRROR.left [lindex [dict get $bias_dev(XREFP) strips] 1] \
                              MIRROR.right [bias_gap XBGP XWKN]] {
        set best ""
        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $row $k] ni {tail replica pullup timer}} continue
            set x [expr {$row_x + $k * $unit_pitch + 0.97}]
            set clear 1
            foreach drop $drops {
                if {abs($x - $drop) < 0.6} {set clear 0}
            }
            if {$clear && ($best eq "" || abs($x - $target) < abs($best - $target))} {
                set best $x
            }
        }
        bias_m1 $best $mirror_line $mirror_bar
        bias_land $key $best $mirror_line
        bias_land MIRROR $best $mirror_bar
    }

    # IREF up from the bottom edge between two VSS shields, VDD pad beside them
    bias_rect metal2 4.2 0 4.6 [expr {$iref_line + 0.25}]
    bias_reach IREF 4.4 $iref_line
    foreach x {3.6 5.2} {
        bias_rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 6.2
        bias_rect via1 [expr {$x - 0.13}] 0.17 [expr {$x + 0.13}] 0.43
    }
    bias_rect metal2 1.0 0 3.0 2.5
    bias_column VDD 2.0 1.5 $vdd_line

    # ---------------------------------------------------------------- columns on the right
    # Between the mirror row and the driver side. SLEEP and SLEEP_B come in here from the
    # right edge; the others carry the timer and its window up to the replica group.
    set column [dict create VDD 103.8 TIMER 104.5 WAKE 105.2 WAKE_B 105.9 SLEEP 106.6 SLEEP_B 107.3]

    # ---------------------------------------------------------------- pull-up line bypass
    # The two VPU MIMs sit over the left of the mirror's drain bars, clear of the gate bars.
    # Their bottom plates go to the left ring on a via stack.
    set mim_y 24.0
    foreach x {1.0 32.86} {
        bias_mim 30 $x $mim_y
    }
    bias_rect metal3 0 [expr {$mim_y + 0.5}] 1.2 [expr {$mim_y + 29.9}]
    bias_rect metal2 0 [expr {$mim_y + 0.5}] 0.6 [expr {$mim_y + 29.9}]
    bias_rect via2 0.1 [expr {$mim_y + 0.7}] 0.5 [expr {$mim_y + 29.7}]
    bias_rect via1 0.17 [expr {$mim_y + 0.7}] 0.43 [expr {$mim_y + 29.7}]

    # ---------------------------------------------------------------- pull-up line
    # Source and drain lines under the row, gate lines above it shared with the replica group
    set vpu_line 55.0
    set vpu_gate_line 55.8
    set ref_line 56.6
    set vss_line 57.4
    set foot_line 58.2
    set vdd_top 59.0
    set gate_line [dict create VPU_GATE 70.3 VG 70.3 VPU_FOOT 71.1 BOOST 71.1 NB 71.9 WAKE 71.9 \
        WAKE_B 72.7 SLEEP_B 73.5 SLEEP 74.3]
    set top_line [expr {$height - 0.3}]
    # Risers leave the drain bars midway between a unit's strips. NB's is under the core's
    # NB pin.
    set nb_x [expr {$riser_grid + 21 * $unit_pitch}]

    # The row leaves a gap for the NB column.
    set row_left [expr {$nb_x - 0.6 - 12.42}]
    bias_row $row_left 59.6 top {
        {XCLVPG n 1 0.15 1} {XNVPR lvt 4 0.15 1} {XDVPR p 12 0.5 2} {XDVPU p 12 0.5 2}
    }
    bias_row [expr {$nb_x + 0.6}] 59.6 top {
        {XFVPU lvt 4 0.15 1} {XSKVPU n 1 3 1} {XSVPU n 1 0.5 1} {XCLNB n 1 0.15 1}
        {XCLVPU p 1 0.25 1}
    }
    bias_gate XCLVPG SLEEP [dict get $gate_line SLEEP]
    bias_strip_ring XCLVPG 0
    bias_strip XCLVPG 1 VPU_GATE $vpu_gate_line
    bias_gate XNVPR VPU_GATE [dict get $gate_line VPU_GATE]
    bias_strip XNVPR 0 VPU_REF $ref_line
    bias_strip XNVPR 1 VPU_GATE $vpu_gate_line
    bias_gate XDVPR "" $top_line
    bias_strip XDVPR 0 VSS $vss_line
    bias_strip XDVPR 1 VPU_REF $ref_line
    bias_strip XDVPR 2 VSS $vss_line
    bias_gate XDVPU VPU_FOOT [dict get $gate_line VPU_FOOT]
    bias_strip XDVPU 0 VPU_FOOT $foot_line
    bias_strip XDVPU 1 VPU $vpu_line
    bias_strip XDVPU 2 VPU_FOOT $foot_line
    bias_gate XFVPU VPU_GATE [dict get $gate_line VPU_GATE]
    bias_strip XFVPU 0 VPU $vpu_line
    bias_strip XFVPU 1 VDD $vdd_top
    bias_gate XSKVPU NB [dict get $gate_line NB]
    bias_strip_ring XSKVPU 0
    bias_strip XSKVPU 1 VPU $vpu_line
    bias_gate XSVPU SLEEP_B [dict get $gate_line SLEEP_B]
    bias_strip_ring XSVPU 0
    bias_strip XSVPU 1 VPU_FOOT $foot_line
    bias_gate XCLNB SLEEP [dict get $gate_line SLEEP]
    bias_strip_ring XCLNB 0
    bias_strip XCLNB 1 NB $ref_line
    bias_gate XCLVPU SLEEP_B [dict get $gate_line SLEEP_B]
    bias_strip XCLVPU 0 VDD $vdd_top
    bias_strip XCLVPU 1 VPU $vpu_line
    foreach name {XCLVPG XNVPR XFVPU XSKVPU XSVPU XCLNB} {
        bias_tie $name "" $top_line
    }
    foreach name {XDVPR XDVPU XCLVPU} {
        bias_tie $name VDD $vdd_top
    }
    bias_column VPU_GATE [bias_gap XNVPR XDVPR] $vpu_gate_line [dict get $gate_line VPU_GATE]
    bias_column VPU_FOOT [bias_gap XSKVPU XSVPU] $foot_line [dict get $gate_line VPU_FOOT]
    bias_rect metal2 0 [expr {$vss_line - 0.25}] 0.6 [expr {$vss_line + 0.25}]
    bias_land VSS 0.3 $vss_line

    # bypass top plates onto the VPU line, clear of the VPU_GATE line's span
    # The plates are joined on metal4 above the bottom plates' contact strips, and the tap
    # keeps 1.34 um from the MIMs' own capm, as for any other metal3.
    foreach x {20.0 34.0} {
        bias_rect metal4 $x [expr {$mim_y + 29.9}] [expr {$x + 2.0}] [expr {$vpu_line + 0.6}]
    }
    bias_rect metal4 20.0 [expr {$vpu_line - 0.2}] 36.0 [expr {$vpu_line + 0.6}]
    bias_rect metal4 20.0 [expr {$vpu_line - 0.2}] 22.0 [expr {$vpu_line + 1.6}]
    bias_plate_tap 20.0 [expr {$vpu_line + 0.6}] 22.0 [expr {$vpu_line + 1.6}]
    bias_rect metal2 20.0 [expr {$vpu_line - 0.25}] 22.0 [expr {$vpu_line + 1.0}]
    bias_reach VPU 21.0 $vpu_line

    # mirror outputs carried up: VDD and NB on risers, VPU_GATE from the pull-up unit
    set vdd_x $riser_grid
    bias_column VDD $vdd_x $vdd_bar $vdd_top
    bias_m1 $nb_x [dict get $drain_bar tail] [dict get $gate_line NB]
    bias_land NB $nb_x [dict get $drain_bar tail]
    bias_land NB $nb_x $ref_line
    bias_land NB $nb_x [dict get $gate_line NB]
    set pullup_index [lsearch $row pullup]
    set pullup_x [expr {$row_x + $pullup_index * $unit_pitch + 1.615}]
    bias_m1 $pullup_x [dict get $drain_bar pullup] $vpu_gate_line
    bias_land VPU_GATE $pullup_x $vpu_gate_line

    # ---------------------------------------------------------------- wake timer capacitor
    # TIMER comes up from the timer unit and runs under the second bypass MIM.
    set timer_index [lsearch $row timer]
    set timer_x [expr {$row_x + $timer_index * $unit_pitch + 1.615}]
    set timer_line 24.5
    bias_m1 $timer_x [dict get $drain_bar timer] $timer_line
    bias_land TIMER $timer_x $timer_line
    set cap_x 67.0
    set cap_y 26.0
    bias_mim 15 $cap_x $cap_y
    bias_rect metal4 [expr {$cap_x + 1.0}] 23.8 [expr {$cap_x + 3.0}] [expr {$cap_y + 1.0}]
    bias_plate_tap [expr {$cap_x + 1.0}] 23.8 [expr {$cap_x + 3.0}] 24.85
    bias_reach TIMER [expr {$cap_x + 2.0}] $timer_line

    # ---------------------------------------------------------------- M1 replica and boost copies
    # On the top edge under M1. The replica sits between its two boost copies, each over its
    # own poly resistor; the foot switches are below, left of the columns.
    set sleep_b_line 23.7
    set vg_line 24.5
    set boost_line 25.3
    set vss_foot 31.9
    set rep_foot 32.7
    set boost_foot 33.5
    set rep_source 59.3
    set boost_source 60.1
    set vg_drain 60.9
    set boost_drain 61.7
    set vdd_replica 62.5

    bias_row 87.2 63.3 top {
        {XCLVG p 1 0.25 1} {XGBP p 2 0.25 1} {XGBN n 2 0.15 1}
        {XREPB1 n 5 0.15 1} {XREP n 5 0.15 1} {XREPB2 n 5 0.15 1}
    }
    bias_row 88.2 26.0 bottom {
        {XSBST n 8 0.5 2} {XSREP n 4 0.5 1}
    }

    # Resistors shifted by 0.75 um so that their terminals clear the strips above.
    # A caller must write its GDS before any check in the drc(full) style: after one, Magic
    # writes these resistors without their rpm layer and they extract as generic poly.
    foreach {name over} {XRBST1 XREPB1 XRREP XREP XRBST2 XREPB2} {
        set x [expr {[dict get $bias_dev($over) left] + 0.265 + 0.75}]
        set y 34.3
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell_create sky130_fd_pr__res_high_po_0p35 sky130 [dict create l 19 guard 1]
        set bias_dev($name) [dict create left [expr {$x - 0.265}] \
            ring [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 1.565}] [expr {$y + 24.375}]]]
        set terminal [expr {$x + 0.74}]
        set upper [expr {$name eq "XRREP" ? "REP_SOURCE" : "BOOST_SOURCE"}]
        set lower [expr {$name eq "XRREP" ? "REP_FOOT" : "BOOST_FOOT"}]
        set upper_line [expr {$name eq "XRREP" ? $rep_source : $boost_source}]
        set lower_line [expr {$name eq "XRREP" ? $rep_foot : $boost_foot}]
        bias_m1 $terminal [expr {$y + 23.6}] $upper_line
        bias_land $upper $terminal $upper_line
        bias_m1 $terminal [expr {$y + 0.7}] $lower_line
        bias_land $lower $terminal $lower_line
        bias_tie $name VSS $vss_foot
    }

    bias_gate XREP VG [dict get $gate_line VG]
    bias_strip XREP 0 REP_SOURCE $rep_source
    bias_strip XREP 1 VG $vg_drain
    foreach name {XREPB1 XREPB2} {
        bias_gate $name BOOST [dict get $gate_line BOOST]
        bias_strip $name 0 BOOST_SOURCE $boost_source
        bias_strip $name 1 BOOST $boost_drain
    }
    bias_gate XGBN WAKE [dict get $gate_line WAKE]
    bias_strip XGBN 0 BOOST $boost_drain
    bias_strip XGBN 1 VG $vg_drain
    bias_gate XGBP WAKE_B [dict get $gate_line WAKE_B]
    bias_strip XGBP 0 BOOST $boost_drain
    bias_strip XGBP 1 VG $vg_drain
    bias_gate XCLVG SLEEP_B [dict get $gate_line SLEEP_B]
    bias_strip XCLVG 0 VDD $vdd_replica
    bias_strip XCLVG 1 VG $vg_drain
    foreach name {XREP XREPB1 XREPB2 XGBN} {
        bias_tie $name "" $top_line
    }
    foreach name {XCLVG XGBP} {
        bias_tie $name VDD $vdd_replica
    }

    bias_gate XSREP SLEEP_B $sleep_b_line
    bias_strip XSREP 0 VSS $vss_foot
    bias_strip XSREP 1 REP_FOOT $rep_foot
    bias_gate XSBST SLEEP_B $sleep_b_line
    bias_strip XSBST 0 VSS $vss_foot
    bias_strip XSBST 1 BOOST_FOOT $boost_foot
    bias_strip XSBST 2 VSS $vss_foot
    foreach name {XSREP XSBST} {
        bias_tie $name VSS $vss_foot
    }

    # VG and BOOST from the mirror, up through the group to the gates
    set vg_x [expr {$riser_grid + 47 * $unit_pitch}]
    bias_column VG $vg_x [dict get $drain_bar replica] $vg_line
    set boost_x [expr {$riser_grid + 49 * $unit_pitch}]
    bias_column BOOST $boost_x [dict get $drain_bar boost] $boost_line
    set vg_column [bias_gap XGBN XREPB1]
    bias_column VG $vg_column $vg_line [dict get $gate_line VG]
    bias_land VG $vg_column $vg_drain
    set boost_column [bias_gap XREPB1 XREP]
    bias_column BOOST $boost_column $boost_line [dict get $gate_line BOOST]
    bias_land BOOST $boost_column $boost_drain

    # timer capacitor's bottom plate onto the foot switches' VSS line, which ends on the ring
    bias_rect metal3 [expr {$cap_x + 16.0}] [expr {$vss_foot - 0.5}] [expr {$cap_x + 17.8}] \
        [expr {$vss_foot + 0.5}]
    bias_rect via2 [expr {$cap_x + 17.0}] [expr {$vss_foot - 0.2}] [expr {$cap_x + 17.6}] \
        [expr {$vss_foot + 0.2}]
    bias_reach VSS [expr {$cap_x + 16.9}] $vss_foot
    bias_land VSS [expr {$width - 0.3}] $vss_foot

    # ---------------------------------------------------------------- right columns
    bias_column VDD [dict get $column VDD] $vdd_line $vdd_replica
    bias_land VDD [dict get $column VDD] $vdd_bar
    bias_land VDD [dict get $column VDD] $shield_bar
    bias_reach VDD $row_x $shield_bar
    bias_column TIMER [dict get $column TIMER] $iref_line [dict get $drain_bar timer]
    bias_column WAKE [dict get $column WAKE] $wake_line [dict get $gate_line WAKE]
    bias_column WAKE_B [dict get $column WAKE_B] $window_line [dict get $gate_line WAKE_B]
    bias_column SLEEP [dict get $column SLEEP] $sleep_low [dict get $gate_line SLEEP]
    bias_column SLEEP_B [dict get $column SLEEP_B] $sleep_b_low [dict get $gate_line SLEEP_B]
    bias_land SLEEP_B [dict get $column SLEEP_B] $sleep_b_line

    # SLEEP and SLEEP_B out to the right edge
    set sleep_pin 45.0
    set sleep_b_pin 46.0
    bias_land SLEEP [dict get $column SLEEP] $sleep_pin
    bias_reach SLEEP [expr {$width - 0.25}] $sleep_pin
    bias_land SLEEP_B [dict get $column SLEEP_B] $sleep_b_pin
    bias_reach SLEEP_B [expr {$width - 0.25}] $sleep_b_pin

    # ---------------------------------------------------------------- top edge pins
    bias_top_pin VG $vg_column [dict get $gate_line VG] $height
    bias_top_pin NB $nb_x [dict get $gate_line NB] $height
    set vpu_x [bias_gap XCLNB XCLVPU]
    bias_top_pin VPU $vpu_x $vpu_line $height

    # VSS pad on the top ring
    bias_rect metal2 1.0 [expr {$height - 2.0}] 3.0 $height
    bias_rect via1 1.2 [expr {$height - 0.47}] 2.8 [expr {$height - 0.13}]

    bias_paint_tracks

    # ports, in the subcircuit's order
    set ports [list \
        IREF 4.2 0 4.6 0.5 \
        SLEEP [expr {$width - 0.5}] [expr {$sleep_pin - 0.25}] $width [expr {$sleep_pin + 0.25}] \
        SLEEP_B [expr {$width - 0.5}] [expr {$sleep_b_pin - 0.25}] $width [expr {$sleep_b_pin + 0.25}] \
        VG [expr {$vg_column - 0.3}] [expr {$height - 0.5}] [expr {$vg_column + 0.3}] $height \
        NB [expr {$nb_x - 0.3}] [expr {$height - 0.5}] [expr {$nb_x + 0.3}] $height \
        VPU [expr {$vpu_x - 0.3}] [expr {$height - 0.5}] [expr {$vpu_x + 0.3}] $height \
        VDD 1.0 0 3.0 2.0 \
        VSS 1.0 [expr {$height - 2.0}] 3.0 $height]
    foreach {name x0 y0 x1 y1} $ports {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name FreeSans 0.5 0 0 0 c metal2
        port make
    }
    box values 0 0 0 0
}
