# Liaison 4-bit MIM trim bank, drawn from the sky130 device generators

# paint one layer over a rectangle given in um
proc trim_bank_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a generated device with the lower-left of its extent at (x, y)
proc trim_bank_place {device params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    set name [magic::gencell_create $device sky130 $params]
    # MOS wells reach 0.265 um past the generator's fixed box
    select cell $name
    move to ${x}um ${y}um
    select clear
    return $name
}

proc draw_trim_bank {} {
    load trim_bank
    box values 0 0 0 0

    # unit array: 4 x 4 of 14 x 14 at the generator's own array pitch
    set ax 0.0
    set ay 32.0
    set pitch_x 17.06
    set pitch_y 15.6
    set unit_w 15.86
    set unit_h 14.4

    # Bits 1 to 3 are common-centroid about the array centre. Bit 0 and the
    # dummy sit on the inner diagonal, so the LSB is surrounded by units.
    set pattern {
        {2 3 3 2}
        {3 0 1 3}
        {3 1 D 3}
        {2 3 3 2}
    }

    # plate tracks on metal5: one slot per bit in every row
    set track_w 2.0
    set slot_pitch 3.6
    set slot_base 0.8

    # plate lines on metal4 right of the array, bit 0 nearest
    array set line_x0 {0 68.5 1 71.5 2 74.5 3 77.5}
    array set line_x1 {0 70.5 1 73.5 2 76.5 3 80.5}
    array set band_y0 {0 28.0 1 25.0 2 22.0 3 18.5}
    array set band_y1 {0 30.0 1 27.0 2 24.0 3 21.0}

    # units
    for {set r 0} {$r < 4} {incr r} {
        set row [lindex $pattern [expr {3 - $r}]]
        for {set c 0} {$c < 4} {incr c} {
            set bit [lindex $row $c]
            set ux [expr {$ax + $c * $pitch_x}]
            set uy [expr {$ay + $r * $pitch_y}]
            # Contact coverage of 70% leaves the plate's outer strips free of
            # the capm contact, where via4 may land (Magic stacks no via4 on it).
            trim_bank_place sky130_fd_pr__cap_mim_m3_1 \
                [dict create w 14 l 14 nx 1 ny 1 ccov 70] $ux $uy
            trim_bank_rect metal4 [expr {$ux + 0.395}] [expr {$uy + 0.395}] \
                [expr {$ux + 14.005}] [expr {$uy + 14.005}]

            if {$bit eq "D"} {
                # dummy top plate onto its own bottom-plate strip, so both are S
                trim_bank_rect metal4 [expr {$ux + 13.9}] [expr {$uy + 1.0}] \
                    [expr {$ux + 15.5}] [expr {$uy + 13.4}]
                continue
            }

            # same strap in every unit: a via4 at each side, at its bit's slot
            set ty [expr {$uy + $slot_base + $bit * $slot_pitch}]
            foreach vx {0.7 12.52} {
                trim_bank_rect via4 [expr {$ux + $vx}] [expr {$ty + 0.41}] \
                    [expr {$ux + $vx + 1.18}] [expr {$ty + 1.59}]
            }
            if {![info exists first($r,$bit)]} {
                set first($r,$bit) [expr {$ux + 0.395}]
            }
        }
    }

    # S: one metal3 sheet joins every bottom plate
    set array_x1 [expr {$ax + 3 * $pitch_x + $unit_w}]
    set array_y1 [expr {$ay + 3 * $pitch_y + $unit_h}]
    trim_bank_rect metal3 $ax $ay $array_x1 $array_y1

    # row tracks out to each bit's plate line
    foreach key [array names first] {
        lassign [split $key ,] r bit
        set ty [expr {$ay + $r * $pitch_y + $slot_base + $bit * $slot_pitch}]
        trim_bank_rect metal5 $first($key) $ty $line_x1($bit) [expr {$ty + $track_w}]
        set cx [expr {($line_x0($bit) + $line_x1($bit)) / 2.0}]
        trim_bank_rect via4 [expr {$cx - 0.59}] [expr {$ty + 0.41}] \
            [expr {$cx + 0.59}] [expr {$ty + 1.59}]
        if {![info exists line_top($bit)] || $ty + $track_w > $line_top($bit)} {
            set line_top($bit) [expr {$ty + $track_w}]
        }
    }
    foreach bit {0 1 2 3} {
        trim_bank_rect metal4 $line_x0($bit) $band_y0($bit) $line_x1($bit) $line_top($bit)
    }

    # switch row, bit 0 leftmost so the plate lines nest without crossing
    set sw_y 5.2
    array set sw_x {0 38.5 1 43.5 2 50.5 3 61.5}
    array set sw_nf {0 4 1 8 2 16 3 32}
    array set pu_nf {0 1 1 1 2 2 3 4}
    set pu_y 14.0
    set bus_y0 2.8
    set bus_y1 4.6
    set vpu_y0 17.2
    set vpu_y1 18.2
    set vpu_x0 80.0
    set vpu_x1 81.0
    set vss_x0 68.0
    set vss_x1 72.0

    # Offsets inside the devices (strips on a 0.48 um pitch from 0.705, gate
    # contacts at 0.66 and 7.21) are those the generator draws for 6/0.15.
    foreach bit {0 1 2 3} {
        set x $sw_x($bit)
        set nf $sw_nf($bit)
        set w [expr {0.48 * $nf + 1.67}]
        trim_bank_place sky130_fd_pr__nfet_01v8 \
            [dict create w 6 l 0.15 nf $nf guard 1 viagb 100] $x $sw_y

        # Gate: the generator alternates the poly contacts top and bottom,
        # so both rows are tied by a metal1 U around the left side.
        set top_end [expr {$x + 1.22 + 0.48 * ($nf - 1)}]
        set bot_end [expr {$x + 1.22 + 0.48 * ($nf - 2)}]
        trim_bank_rect metal1 [expr {$x + 0.05}] [expr {$sw_y + 7.21}] $top_end [expr {$sw_y + 7.65}]
        trim_bank_rect metal1 [expr {$x + 0.05}] [expr {$sw_y + 0.60}] $bot_end [expr {$sw_y + 0.89}]
        trim_bank_rect metal1 [expr {$x + 0.05}] [expr {$sw_y + 0.60}] [expr {$x + 0.40}] [expr {$sw_y + 7.65}]

        # TRIM down to its pad; kept 0.3 um off the wide source metal2
        trim_bank_rect via1 [expr {$x + 0.07}] [expr {$sw_y + 1.0}] [expr {$x + 0.38}] [expr {$sw_y + 1.3}]
        trim_bank_rect metal2 [expr {$x + 0.05}] 0 [expr {$x + 0.40}] [expr {$sw_y + 1.35}]
        trim_bank_rect metal2 [expr {$x - 0.30}] 0 [expr {$x + 0.70}] 1.0
        set pad($bit) [list [expr {$x - 0.30}] 0 [expr {$x + 0.70}] 1.0]

        # drains on the odd strips (PLATE), sources on the even ones (VSS)
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$x + 0.705 + 0.48 * $i}]
            trim_bank_rect metal1 $sx [expr {$sw_y + 1.05}] [expr {$sx + 0.26}] [expr {$sw_y + 7.05}]
            if {$i % 2} {
                trim_bank_rect via1 $sx [expr {$sw_y + 4.4}] [expr {$sx + 0.26}] [expr {$sw_y + 6.8}]
            } else {
                trim_bank_rect via1 $sx [expr {$sw_y + 1.3}] [expr {$sx + 0.26}] [expr {$sw_y + 3.7}]
            }
        }
        set dx0 [expr {$x + 1.185}]
        set dx1 [expr {$x + 0.965 + 0.48 * ($nf - 1)}]
        set sx0 [expr {$x + 0.705}]
        set sx1 [expr {$x + 0.965 + 0.48 * $nf}]
        trim_bank_rect metal2 $dx0 [expr {$sw_y + 4.3}] $dx1 [expr {$sw_y + 6.9}]

        # source sheet down onto the VSS bus, guard ring likewise in metal1
        trim_bank_rect metal2 $sx0 $bus_y0 $sx1 [expr {$sw_y + 3.8}]
        trim_bank_rect via1 $sx0 [expr {$bus_y0 + 0.1}] $sx1 [expr {$bus_y1 - 0.1}]
        # Stubs, not one block, keep the guard strip out of the wide-metal
        # halo of the bus and pad, which would push back the gate bar.
        for {set gx [expr {$x + 0.5}]} {$gx + 0.6 <= $x + $w - 0.29} {set gx [expr {$gx + 2.0}]} {
            if {$gx + 0.6 > $vss_x0 - 0.5 && $gx < $vss_x1 + 0.5} continue
            trim_bank_rect metal1 $gx $bus_y1 [expr {$gx + 0.6}] [expr {$sw_y + 0.38}]
        }

        # plate stack on the drain bar and the drop from the band line
        trim_bank_rect metal3 $dx0 [expr {$sw_y + 4.3}] $dx1 [expr {$sw_y + 6.9}]
        trim_bank_rect via2 [expr {$dx0 + 0.05}] [expr {$sw_y + 4.4}] [expr {$dx1 - 0.05}] [expr {$sw_y + 6.8}]
        trim_bank_rect via3 [expr {$dx0 + 0.05}] [expr {$sw_y + 4.4}] [expr {$dx1 - 0.05}] [expr {$sw_y + 6.8}]
        trim_bank_rect metal4 $dx0 [expr {$sw_y + 4.3}] $dx1 $band_y1($bit)
        trim_bank_rect metal4 $dx0 $band_y0($bit) $line_x1($bit) $band_y1($bit)

        # pull-up above its switch
        set pnf $pu_nf($bit)
        set px [expr {$x + 0.5}]
        trim_bank_place sky130_fd_pr__pfet_01v8 \
            [dict create w 0.42 l 0.15 nf $pnf guard 1 viagt 100] $px $pu_y
        if {$pnf == 1} {
            set strips [list [expr {$px + 0.72}] [expr {$px + 1.16}]]
            set gx0 [expr {$px + 0.91}]
            # the unused top gate contact is too small on its own
            trim_bank_rect metal1 $gx0 [expr {$pu_y + 1.72}] [expr {$px + 1.45}] [expr {$pu_y + 1.95}]
        } else {
            set strips {}
            for {set i 0} {$i <= $pnf} {incr i} {
                lappend strips [expr {$px + 0.72 + 0.48 * $i}]
            }
            set gx0 [expr {$px + 0.93}]
            set pw [expr {0.48 * $pnf + 1.67}]
            set gx1 [expr {$px + $pw - 0.15}]
            # top and bottom gate contacts joined on the right side
            trim_bank_rect metal1 $gx0 [expr {$pu_y + 0.66}] $gx1 [expr {$pu_y + 0.89}]
            trim_bank_rect metal1 [expr {$px + 1.41}] [expr {$pu_y + 1.72}] $gx1 [expr {$pu_y + 1.95}]
            trim_bank_rect metal1 [expr {$gx1 - 0.30}] [expr {$pu_y + 0.66}] $gx1 [expr {$pu_y + 1.95}]
        }
        # gate down onto the switch's gate bar
        trim_bank_rect metal1 $gx0 [expr {$sw_y + 7.3}] [expr {$gx0 + 0.29}] [expr {$pu_y + 0.89}]

        set i 0
        foreach s $strips {
            set vx0 [expr {$s - 0.015}]
            set vx1 [expr {$s + 0.245}]
            trim_bank_rect metal1 $vx0 [expr {$pu_y + 1.095}] $vx1 [expr {$pu_y + 1.515}]
            trim_bank_rect via1 $vx0 [expr {$pu_y + 1.175}] $vx1 [expr {$pu_y + 1.435}]
            if {$i % 2} {
                # drain strap down to the switch drain bar
                trim_bank_rect metal2 $vx0 [expr {$sw_y + 5.0}] $vx1 [expr {$pu_y + 1.465}]
            } else {
                # source strap up to the VPU bus, tying the n-well ring on the way
                trim_bank_rect metal2 $vx0 [expr {$pu_y + 1.145}] $vx1 $vpu_y1
                trim_bank_rect metal1 [expr {$vx0 - 0.03}] [expr {$pu_y + 2.20}] [expr {$vx1 + 0.03}] [expr {$pu_y + 2.52}]
                trim_bank_rect via1 $vx0 [expr {$pu_y + 2.23}] $vx1 [expr {$pu_y + 2.49}]
            }
            incr i
        }
        if {$bit == 0} {
            set vpu_start [expr {[lindex $strips 0] - 0.015}]
        }
    }

    # VPU bus and its drop to the pad
    trim_bank_rect metal2 $vpu_start $vpu_y0 $vpu_x1 $vpu_y1
    trim_bank_rect metal2 $vpu_x0 0 $vpu_x1 $vpu_y1

    # VSS bus under the switches and bypass caps
    trim_bank_rect metal1 0.3 $bus_y0 [expr {$sw_x(3) + 0.48 * 32 + 1.67 - 0.29}] $bus_y1

    # gate bypass caps left of the switches, bottom plates on VSS
    array set byp_x {3 0.0 2 22.0}
    array set byp_size {3 18.6 2 13.1}
    array set run_y0 {3 0.4 2 1.6}
    array set run_y1 {3 1.2 2 2.4}
    set byp_y 5.0
    foreach bit {3 2} {
        set x $byp_x($bit)
        set s $byp_size($bit)
        trim_bank_place sky130_fd_pr__cap_mim_m3_1 [dict create w $s l $s nx 1 ny 1] $x $byp_y

        # bottom plate through metal2 onto the bus
        trim_bank_rect metal3 [expr {$x + 0.3}] $bus_y0 [expr {$x + 3.0}] [expr {$byp_y + 0.5}]
        trim_bank_rect metal2 [expr {$x + 0.3}] $bus_y0 [expr {$x + 3.0}] $bus_y1
        trim_bank_rect via2 [expr {$x + 0.4}] [expr {$bus_y0 + 0.9}] [expr {$x + 2.9}] [expr {$bus_y1 - 0.1}]
        trim_bank_rect via1 [expr {$x + 0.4}] [expr {$bus_y0 + 0.1}] [expr {$x + 2.9}] [expr {$bus_y0 + 0.7}]

        # Top plate out below the cap to a metal3 run that meets the TRIM
        # drop. The run stays under the bus so it crosses no VSS metal3.
        set ex0 [expr {$x + 6.0}]
        set ex1 [expr {$x + 9.0}]
        set ry0 $run_y0($bit)
        set ry1 $run_y1($bit)
        trim_bank_rect metal4 $ex0 [expr {$ry0 - 0.1}] $ex1 [expr {$byp_y + 1.0}]
        trim_bank_rect via3 [expr {$ex0 + 0.15}] [expr {$ry0 + 0.1}] [expr {$ex1 - 0.15}] [expr {$ry1 - 0.1}]
        set tx $sw_x($bit)
        trim_bank_rect metal3 $ex0 $ry0 [expr {$tx + 0.70}] $ry1
        trim_bank_rect metal2 [expr {$tx - 0.30}] [expr {$ry0 - 0.1}] [expr {$tx + 0.40}] [expr {$ry1 + 0.1}]
        trim_bank_rect via2 [expr {$tx - 0.25}] [expr {$ry0 + 0.05}] [expr {$tx + 0.35}] [expr {$ry1 - 0.05}]
    }

    # pads and ports, in the subcircuit's order
    set mid [expr {($ay + $array_y1) / 2.0}]
    set pads [list \
        S metal3 [list 0 [expr {$mid - 5.0}] 2.0 [expr {$mid + 5.0}]] \
        VPU metal2 [list $vpu_x0 0 $vpu_x1 1.0] \
        TRIM3 metal2 $pad(3) \
        TRIM2 metal2 $pad(2) \
        TRIM1 metal2 $pad(1) \
        TRIM0 metal2 $pad(0) \
        VSS metal1 [list $vss_x0 0 $vss_x1 $bus_y0]]
    foreach {name layer rect} $pads {
        trim_bank_rect $layer {*}$rect
        label $name FreeSans 0.5 0 0 0 c $layer
        port make
    }
    box values 0 0 0 0
}
