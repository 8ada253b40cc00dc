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
