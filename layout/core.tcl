# Liaison drawn core: the four blocks placed and joined, ports labelled in the top cell

proc core_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc core_place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    move to ${x}um ${y}um
    select clear
}

proc core_port {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# via1 array over a metal1 and metal2 overlap, 0.26 um squares on a 0.6 um pitch
proc core_via1 {x0 y0 x1 y1} {
    for {set x [expr {$x0 + 0.2}]} {$x + 0.26 <= $x1 - 0.2} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y0 + 0.2}]} {$y + 0.26 <= $y1 - 0.2} {set y [expr {$y + 0.6}]} {
            core_rect via1 $x $y [expr {$x + 0.26}] [expr {$y + 0.26}]
        }
    }
}

# the blocks, sourced at the top level because the tail keeps its unit count there
foreach block {colpitts tail trim_bank match} {
    source layout/$block.tcl
}

proc draw_core {} {
    foreach block {colpitts tail trim_bank match} {
        draw_$block
    }
    load core
    units microns

    # placement
    # The tail sits under colpitts with their S pads in line, the bank to the right with its
    # S sheet facing colpitts' S pad, and the match on top with the LX pads in line. A metal1
    # VSS bus runs under the tail and the bank, so that their pins cross it on metal2.
    set colpitts_x 27.0
    set row_y 7.5
    set colpitts_y [expr {$row_y + 8.2 + 3.0}]
    set tail_x [expr {$colpitts_x - 20.665}]
    set bank_x [expr {$colpitts_x + 117.86 + 3.0}]
    set match_x [expr {$colpitts_x + 60.1}]
    set match_y [expr {$colpitts_y + 79.6 + 3.0}]
    core_place colpitts $colpitts_x $colpitts_y
    core_place tail $tail_x $row_y
    core_place trim_bank $bank_x $row_y
    core_place match $match_x $match_y
    set right [expr {$bank_x + 81.0}]

    # S: tail to colpitts, colpitts to the bank
    # Short, wide metal3 bridges, because S carries the tail current and the C2 and bank currents.
    core_rect metal3 [expr {$colpitts_x + 68.9}] [expr {$row_y + 7.2}] \
        [expr {$colpitts_x + 73.3}] [expr {$colpitts_y + 2.5}]
    core_rect metal3 [expr {$colpitts_x + 113.86}] [expr {$colpitts_y + 55.0}] \
        [expr {$bank_x + 2.0}] [expr {$colpitts_y + 71.0}]

    # LX: colpitts to the match
    core_rect metal3 [expr {$match_x + 8.0}] [expr {$colpitts_y + 77.6}] \
        [expr {$match_x + 14.0}] [expr {$match_y + 2.0}]

    # VSS bus and the left strap
    # The strap runs on metal1 up the left edge to colpitts' VSS pad and to the match's, which
    # has no taps of its own. Its metal2 branch to the match passes under the LX pad, where it
    # adds about 1 fF to LX.
    core_rect metal1 0 1.5 $right 4.5
    core_rect metal1 0 1.5 3.0 [expr {$match_y + 3.4}]
    core_rect metal2 0 $colpitts_y [expr {$colpitts_x + 3.0}] [expr {$colpitts_y + 4.5}]
    core_via1 0 $colpitts_y 3.0 [expr {$colpitts_y + 4.5}]
    core_rect metal2 0 [expr {$match_y + 0.6}] [expr {$match_x + 36.0}] [expr {$match_y + 3.4}]
    core_via1 0 [expr {$match_y + 0.6}] 3.0 [expr {$match_y + 3.4}]

    # tail and bank VSS pins onto the bus
    core_rect metal2 [expr {$tail_x + 85.68}] 1.5 [expr {$tail_x + 88.88}] [expr {$row_y + 0.5}]
    core_via1 [expr {$tail_x + 85.68}] 1.5 [expr {$tail_x + 88.88}] 4.5
    core_rect metal1 [expr {$bank_x + 68.0}] 1.5 [expr {$bank_x + 72.0}] [expr {$row_y + 2.8}]

    # pins down to the bottom edge, across the bus
    set pins [list \
        NB [expr {$tail_x + 42.04}] [expr {$tail_x + 43.24}] \
        KEY [expr {$tail_x + 91.965}] [expr {$tail_x + 93.165}] \
        TRIM0 [expr {$bank_x + 38.2}] [expr {$bank_x + 39.2}] \
        TRIM1 [expr {$bank_x + 43.2}] [expr {$bank_x + 44.2}] \
        TRIM2 [expr {$bank_x + 50.2}] [expr {$bank_x + 51.2}] \
        TRIM3 [expr {$bank_x + 61.2}] [expr {$bank_x + 62.2}] \
        VPU [expr {$bank_x + 80.0}] [expr {$bank_x + 81.0}]]
    foreach {name x0 x1} $pins {
        core_rect metal2 $x0 0 $x1 [expr {$row_y + 0.5}]
        core_port $name metal2 $x0 0 $x1 1.0
    }

    # VG in from the left edge
    set vg_y0 [expr {$colpitts_y + 50.7}]
    set vg_y1 [expr {$colpitts_y + 53.5}]
    core_rect metal2 0 $vg_y0 [expr {$colpitts_x + 3.1}] $vg_y1
    core_port VG metal2 0 $vg_y0 1.0 $vg_y1

    # LX on its bridge, ANT on the match's top edge, VSS on the bus
    core_port LX metal3 [expr {$match_x + 8.0}] [expr {$colpitts_y + 79.6}] \
        [expr {$match_x + 14.0}] $match_y
    core_port ANT metal3 [expr {$match_x + 8.0}] [expr {$match_y + 25.06}] \
        [expr {$match_x + 14.0}] [expr {$match_y + 26.06}]
    core_port VSS metal1 [expr {$right - 10.0}] 1.5 $right 4.5
}

# the macro sources this file for draw_core alone
if {[info exists liaison_top]} {
    return
}

if {[catch {
    draw_core
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "core: [drc list count total] Magic DRC errors, box [box values]"
    gds write build/layout/core.gds
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
