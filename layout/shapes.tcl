# Drawing primitives shared by the driver and the trim gates

proc shape_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# via1 centred on (x, y), metal1 lengthened in y and metal2 in x for the cut's enclosure
proc shape_via1 {x y} {
    shape_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    shape_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    shape_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# poly contact centred on (x, y), up to metal1
proc shape_gate_contact {x y} {
    shape_rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    shape_rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    shape_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    shape_rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    shape_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# a generated MOS centred on (x, y), with no gate contacts of its own
proc shape_mos {device w l nf x y} {
    box ${x}um ${y}um ${x}um ${y}um
    set name [magic::gencell_create $device sky130 \
        [dict create w $w l $l nf $nf guard 0 topc 0 botc 0]]
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set half_width [expr {($x1 - $x0) / 2.0}]
    set half_height [expr {($y1 - $y0) / 2.0}]
    move to [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    select clear
    return $name
}

# port labels on metal2, one rectangle a name
proc shape_ports {ports} {
    foreach {name rect} $ports {
        box {*}[lmap value $rect {set value ${value}um}]
        label $name FreeSans 0.5 0 0 0 c metal2
        port make
    }
}

# substrate ring on VSS round the cell's edge, with its contact rows
proc shape_ring {width height ring} {
    set top_ring [expr {$height - $ring}]
    set right_ring [expr {$width - $ring}]
    foreach side [list [list 0 0 $width $ring] [list 0 $top_ring $width $height] \
                      [list 0 0 $ring $height] [list $right_ring 0 $width $height]] {
        foreach layer {psd li metal1} {
            shape_rect $layer {*}$side
        }
    }
    set c0 0.165
    set c1 0.335
    foreach contact {psc viali} {
        shape_rect $contact 0.8 $c0 [expr {$width - 0.8}] $c1
        shape_rect $contact 0.8 [expr {$top_ring + $c0}] [expr {$width - 0.8}] [expr {$top_ring + $c1}]
        shape_rect $contact $c0 0.8 $c1 [expr {$height - 0.8}]
        shape_rect $contact [expr {$right_ring + $c0}] 0.8 [expr {$right_ring + $c1}] [expr {$height - 0.8}]
    }
}

# Guarded devices on metal2 tracks, for the tap and the prescaler
# A device is a kit transistor with its own guard ring and its gate contacts on one side, so
# that its strips leave from the other. Every net's metal2 track is collected per height and
# painted at the end, spanning exactly the points that land on it. The offsets below are the
# generator's, as the bias measured them.

proc shape_reset {} {
    global shape_dev shape_tracks
    array unset shape_dev
    array unset shape_tracks
}

# vertical metal1 strap, 0.26 um wide
proc shape_m1 {x y0 y1} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    shape_rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc shape_land {net x y} {
    global shape_tracks
    lappend shape_tracks($net,$y) $x
    shape_m1 $x [expr {$y - 0.19}] [expr {$y + 0.19}]
    shape_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a point that a track must reach without a via1
proc shape_reach {net x y} {
    global shape_tracks
    lappend shape_tracks($net,$y) $x
}

proc shape_paint_tracks {} {
    global shape_tracks
    foreach key [array names shape_tracks] {
        set y [lindex [split $key ,] 1]
        set xs [lsort -real $shape_tracks($key)]
        shape_rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }
}

# metal3 riser joining a net's tracks at the heights given, via2 on each
proc shape_riser {net x heights} {
    set heights [lsort -real $heights]
    shape_rect metal3 [expr {$x - 0.25}] [expr {[lindex $heights 0] - 0.25}] [expr {$x + 0.25}] \
        [expr {[lindex $heights end] + 0.25}]
    foreach y $heights {
        shape_reach $net $x $y
        shape_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# With side top the gate contacts are above the channel and the strips leave below it, and
# side bottom is the reverse.
proc shape_guarded_mos {name kind w l nf x y side} {
    global shape_dev
    set device [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
        lvt sky130_fd_pr__nfet_01v8_lvt} $kind]
    set finger [expr {double($w) / $nf}]
    set params [dict create w $finger l $l nf $nf guard 1]
    if {$side eq "top"} {
        dict set params botc 0
    } else {
        dict set params topc 0
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell_create $device sky130 $params

    set pitch [expr {$l + 0.29}]
    set pmos [expr {$kind eq "p"}]
    if {$side eq "top"} {
        set diff_low [expr {$y + 0.475}]
        set diff_high [expr {$diff_low + $finger}]
        set pad_low [expr {$diff_high + ($pmos ? 0.205 : 0.16)}]
        set ring_top [expr {$diff_high + ($pmos ? 0.92 : 0.87)}]
    } else {
        set diff_low [expr {$y + ($pmos ? 0.835 : 0.785)}]
        set diff_high [expr {$diff_low + $finger}]
        set pad_low [expr {$y + ($pmos ? 0.40 : 0.395)}]
        set ring_top [expr {$diff_high + 0.56}]
    }
    set diff_right [expr {$x + 0.425 + $nf * $pitch + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + 0.57 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + 0.715 + $l / 2.0 + $k * $pitch}]
    }
    set pad_width [expr {max(0.29, $l - 0.04)}]
    set shape_dev($name) [dict create left [expr {$x - 0.265}] side $side strips $strips \
        gates $gates diff_low $diff_low diff_high $diff_high pad_low $pad_low \
        pad_width $pad_width \
        ring [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$diff_right + 0.51}] $ring_top] \
        right [expr {$diff_right + 0.69}]]
}

# Devices in a row from left to right, abutted within a type, returns the x after the last
# one. Each entry is name, kind, total width, length and fingers.
proc shape_row {x y side devices} {
    global shape_dev
    set previous ""
    foreach device $devices {
        lassign $device name kind w l nf
        if {$previous ne ""} {
            set x [expr {$x + ($kind ne $previous ? 1.2 : 0.0)}]
        }
        shape_guarded_mos $name $kind $w $l $nf [expr {$x + 0.265}] $y $side
        set x [dict get $shape_dev($name) right]
        set previous $kind
    }
    return $x
}

proc shape_strip {name k net y} {
    global shape_dev
    set d $shape_dev($name)
    set x [lindex [dict get $d strips] $k]
    if {[dict get $d side] eq "top"} {
        shape_m1 $x [expr {[dict get $d diff_low] + 0.3}] $y
    } else {
        shape_m1 $x [expr {[dict get $d diff_high] - 0.3}] $y
    }
    shape_land $net $x $y
}

# strip onto the device's own guard ring, for a source on the bulk net
proc shape_strip_ring {name k} {
    global shape_dev
    set d $shape_dev($name)
    set x [lindex [dict get $d strips] $k]
    lassign [dict get $d ring] x0 y0 x1 y1
    if {[dict get $d side] eq "top"} {
        shape_m1 $x [expr {$y0 - 0.06}] [expr {[dict get $d diff_low] + 0.3}]
        shape_rect viali [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] [expr {$y0 + 0.17}]
    } else {
        shape_m1 $x [expr {[dict get $d diff_high] - 0.3}] [expr {$y1 + 0.06}]
        shape_rect viali [expr {$x - 0.085}] [expr {$y1 - 0.17}] [expr {$x + 0.085}] $y1
    }
}

# gate of finger k out to a track
proc shape_gate {name k net y} {
    global shape_dev
    set d $shape_dev($name)
    set x [lindex [dict get $d gates] $k]
    shape_m1 $x [expr {[dict get $d pad_low] + 0.115}] $y
    shape_land $net $x $y
}

# gate contacts of all fingers joined
proc shape_join_gates {name} {
    global shape_dev
    set d $shape_dev($name)
    set gates [dict get $d gates]
    set half [expr {[dict get $d pad_width] / 2.0}]
    set pad_low [dict get $d pad_low]
    shape_rect metal1 [expr {[lindex $gates 0] - $half}] $pad_low \
        [expr {[lindex $gates end] + $half}] [expr {$pad_low + 0.23}]
}

# guard ring tied at its left side to a track on the side of the strips
proc shape_tie {name net y} {
    global shape_dev
    lassign [dict get $shape_dev($name) ring] x0 y0 x1 y1
    set x [expr {$x0 + 0.085}]
    if {$y < $y0} {
        set band $y0
    } else {
        set band [expr {$y1 - 0.17}]
    }
    shape_rect viali [expr {$x - 0.085}] $band [expr {$x + 0.085}] [expr {$band + 0.17}]
    shape_m1 $x [expr {$y < $band ? $band + 0.23 : $band - 0.06}] $y
    shape_land $net $x $y
}
