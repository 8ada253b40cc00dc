# Calibration tap: LX through a small MIM into two common-source stages, on the prescaler's frame

# Tracks as in the prescaler, so that CLK, VDD and the rings meet it at the shared edge.
# CLK and ENABLE_B share a height, CLK left of the ENABLE_B riser and ENABLE_B right of it.
# TAP_OUT takes the tracks next to the rows and a riser between its stages, because its
# load sets the input stage's gain at the carrier.
set tap_tracks [dict create \
    VSS 1.2 clk_low 2.0 bias_low 2.8 gain_low 3.6 out_low 4.4 \
    TAP_BIAS 7.2 TAP_OUT 8.0 TAP_GAIN 8.8 ENABLE_B 9.6 CLK 9.6 TAP_IN 10.4 \
    out_high 14.2 VTAP 15.0 clk_high 15.8 gain_high 16.6 bias_high 17.4 VDD 18.2]
set tap_width 18.6
set tap_rows {5.1 11.1}

proc draw_tap {} {
    global tap_tracks tap_width tap_rows halver_height
    set units_saved [lindex [units] 0]
    load tap
    units microns
    shape_reset
    dict with tap_tracks {}
    lassign $tap_rows nmos_y pmos_y
    set width $tap_width
    set height $halver_height

    # Clock inverter by the prescaler, input stage and bias replica by the MIM. CLKOFF
    # stands right of CKN, so that ENABLE_B's gate track starts right of the short CLK track.
    # INN stands right of REPN, where its TAP_IN column clears the PMOS columns down to
    # ENABLE_B.
    shape_row 0.8 $nmos_y top {
        {CKN n 0.84 0.15 1} {CLKOFF n 0.42 0.15 1} {GAINN n 0.84 0.15 1} {REPN n 0.84 0.15 1}
        {INN n 0.84 0.15 1} {BIASOFF n 0.42 0.15 1}
    }
    # The PMOS row is offset by half a device, so that no gate column meets another from
    # the other row.
    shape_row 1.85 $pmos_y bottom {
        {CKP p 1.68 0.15 1} {GAINP p 0.84 1 1} {INP p 0.84 1 1} {REPP p 0.84 1 1}
        {HEAD_A p 2 0.25 1} {HEAD_B p 2 0.25 1}
    }

    shape_gate CLKOFF 0 ENABLE_B $ENABLE_B
    shape_strip CLKOFF 0 CLK $clk_low
    shape_strip_ring CLKOFF 1
    shape_gate CKN 0 TAP_GAIN $TAP_GAIN
    shape_strip CKN 0 CLK $clk_low
    shape_strip_ring CKN 1
    shape_gate CKP 0 TAP_GAIN $TAP_GAIN
    shape_strip CKP 0 CLK $clk_high
    shape_strip CKP 1 VTAP $VTAP

    shape_gate GAINN 0 TAP_OUT $TAP_OUT
    shape_strip GAINN 0 TAP_GAIN $gain_low
    shape_strip_ring GAINN 1
    shape_gate GAINP 0 ENABLE_B $ENABLE_B
    shape_strip GAINP 0 TAP_GAIN $gain_high
    shape_strip GAINP 1 VDD $VDD

    shape_gate INN 0 TAP_IN $TAP_IN
    shape_strip INN 0 TAP_OUT $out_low
    shape_strip_ring INN 1
    shape_gate INP 0 ENABLE_B $ENABLE_B
    shape_strip INP 0 TAP_OUT $out_high
    shape_strip INP 1 VDD $VDD

    shape_gate REPN 0 TAP_BIAS $TAP_BIAS
    shape_strip REPN 0 TAP_BIAS $bias_low
    shape_strip_ring REPN 1
    shape_gate REPP 0 ENABLE_B $ENABLE_B
    shape_strip REPP 0 TAP_BIAS $bias_high
    shape_strip REPP 1 VDD $VDD
    shape_gate BIASOFF 0 ENABLE_B $ENABLE_B
    shape_strip BIASOFF 0 TAP_BIAS $bias_low
    shape_strip_ring BIASOFF 1

    foreach name {HEAD_A HEAD_B} {
        shape_gate $name 0 ENABLE_B $ENABLE_B
        shape_strip_ring $name 0
        shape_strip $name 1 VTAP $VTAP
    }

    foreach name {CKN CLKOFF GAINN INN REPN BIASOFF} {
        shape_tie $name VSS $VSS
    }
    foreach name {CKP GAINP INP REPP HEAD_A HEAD_B} {
        shape_tie $name VDD $VDD
    }

    # Coupling MIM right of the rows, its metal3 plate on LX through the plate's own metal4
    # strip on the right. The top plate leaves on metal4 to the left and drops to TAP_IN 1.34 um
    # clear of the plate (capm.11).
    set mim_x 13.6
    set mim_y [expr {$TAP_IN - 1.5}]
    box values ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 2.6 l 2.6]
    set input_x [expr {$mim_x - 1.5}]
    shape_rect metal4 [expr {$input_x - 0.3}] [expr {$TAP_IN - 0.5}] [expr {$mim_x + 1.0}] \
        [expr {$TAP_IN + 0.5}]
    shape_rect via3 [expr {$input_x - 0.2}] [expr {$TAP_IN - 0.2}] [expr {$input_x + 0.2}] \
        [expr {$TAP_IN + 0.2}]

    # Fixed MIM from TAP_IN to VSS over the coupling MIM, 1.34 um clear of its plate
    # (capm.11), so that TAP_IN stays short and clear of TAP_OUT and TAP_GAIN. It is drawn at
    # 2 x 2 um, the generator's smallest. Its plate reaches right to the ring, and stops 1.34 um
    # short of Cc's capm.
    set fixed_y [expr {$mim_y + 4.2}]
    box values ${mim_x}um ${fixed_y}um ${mim_x}um ${fixed_y}um
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w 2 l 2]
    shape_rect metal4 [expr {$mim_x + 0.6}] [expr {$mim_y + 2.5}] [expr {$mim_x + 1.4}] \
        [expr {$fixed_y + 0.5}]
    set ground_y [expr {$fixed_y + 1.0}]
    shape_rect metal3 [expr {$mim_x + 3.5}] [expr {$ground_y - 0.5}] [expr {$width - 0.5}] \
        [expr {$ground_y + 0.5}]
    shape_rect via2 [expr {$width - 0.9}] [expr {$ground_y - 0.14}] [expr {$width - 0.62}] \
        [expr {$ground_y + 0.14}]
    shape_rect metal2 [expr {$width - 1.0}] [expr {$ground_y - 0.25}] $width \
        [expr {$ground_y + 0.25}]
    shape_rect via1 [expr {$width - 0.38}] [expr {$ground_y - 0.13}] [expr {$width - 0.12}] \
        [expr {$ground_y + 0.13}]

    # Bias resistor laid along the top, over the prescaler, its TAP_IN end above the MIM
    set resistor_y [expr {$height + 0.2}]
    set resistor_x [expr {$input_x - 43.9075}]
    box values ${resistor_x}um ${resistor_y}um ${resistor_x}um ${resistor_y}um
    set resistor [magic::gencell_create sky130_fd_pr__res_high_po_0p35 sky130 \
        [dict create l 40 guard 1]]
    select cell $resistor
    clockwise 90
    move to ${resistor_x}um ${resistor_y}um
    select clear
    set terminal_y [expr {$resistor_y + 1.005}]
    set bias_x [expr {$resistor_x + 1.9125}]
    foreach x [list $input_x $bias_x] {
        shape_rect metal1 [expr {$x - 0.9}] [expr {$terminal_y - 0.2}] [expr {$x + 0.9}] \
            [expr {$terminal_y + 0.2}]
        shape_rect via1 [expr {$x - 0.63}] [expr {$terminal_y - 0.13}] [expr {$x - 0.37}] \
            [expr {$terminal_y + 0.13}]
        shape_rect metal2 [expr {$x - 0.8}] [expr {$terminal_y - 0.2}] [expr {$x + 0.3}] \
            [expr {$terminal_y + 0.2}]
    }

    # TAP_IN: metal3 from the resistor's end down to the track, under the top plate's via3
    shape_rect via2 [expr {$input_x - 0.14}] [expr {$terminal_y - 0.14}] [expr {$input_x + 0.14}] \
        [expr {$terminal_y + 0.14}]
    shape_rect metal3 [expr {$input_x - 0.3}] [expr {$TAP_IN - 0.5}] [expr {$input_x + 0.3}] \
        [expr {$terminal_y + 0.25}]
    shape_riser TAP_IN $input_x [list $TAP_IN]

    # TAP_BIAS back from the far end of the resistor over it on metal2
    set bias_line [expr {$resistor_y + 2.4}]
    set bias_riser 9.6
    shape_rect metal2 [expr {$bias_x - 0.8}] [expr {$terminal_y - 0.2}] [expr {$bias_x - 0.2}] \
        [expr {$bias_line + 0.25}]
    shape_rect metal2 [expr {$bias_x - 0.8}] [expr {$bias_line - 0.25}] [expr {$bias_riser + 0.25}] \
        [expr {$bias_line + 0.25}]
    shape_rect via2 [expr {$bias_riser - 0.14}] [expr {$bias_line - 0.14}] [expr {$bias_riser + 0.14}] \
        [expr {$bias_line + 0.14}]
    shape_riser TAP_BIAS $bias_riser [list $bias_low $TAP_BIAS $bias_high $bias_line]

    # resistor ring onto the cell's ring
    set tie_x [expr {$input_x - 2.0}]
    shape_rect viali [expr {$tie_x - 0.085}] [expr {$resistor_y + 0.18}] [expr {$tie_x + 0.085}] \
        [expr {$resistor_y + 0.35}]
    shape_rect metal1 [expr {$tie_x - 0.13}] [expr {$height - 0.5}] [expr {$tie_x + 0.13}] \
        [expr {$resistor_y + 0.41}]

    # risers, and ENABLE_B in on metal3 under them from the prescaler
    shape_riser CLK 2.0 [list $clk_low $CLK $clk_high]
    shape_riser TAP_OUT 7.0 [list $out_low $TAP_OUT $out_high]
    shape_riser TAP_GAIN 4.4 [list $gain_low $TAP_GAIN $gain_high]
    set enable_y 0.85
    shape_rect metal3 0 [expr {$enable_y - 0.25}] 3.85 [expr {$enable_y + 0.25}]
    shape_riser ENABLE_B 3.6 [list $ENABLE_B]
    shape_rect metal3 3.35 [expr {$enable_y - 0.25}] 3.85 $ENABLE_B

    shape_reach CLK 0.25 $CLK
    shape_reach VDD 0.25 $VDD
    shape_reach VDD [expr {$width - 0.25}] $VDD
    shape_land VSS [expr {$width - 0.25}] $VSS
    shape_paint_tracks

    shape_ring $width $height 0.5

    # ports in the order of the schematic
    set lx_x [expr {$mim_x + 4.2}]
    box values [expr {$lx_x - 0.2}]um [expr {$mim_y + 0.5}]um [expr {$lx_x + 0.2}]um \
        [expr {$mim_y + 1.5}]um
    label LX FreeSans 0.5 0 0 0 c metal4
    port make
    shape_ports [list CLK [list 0 [expr {$CLK - 0.25}] 0.5 [expr {$CLK + 0.25}]]]
    box values 0um [expr {$enable_y - 0.25}]um 0.5um [expr {$enable_y + 0.25}]um
    label ENABLE_B FreeSans 0.5 0 0 0 c metal3
    port make
    shape_ports [list VDD [list 0 [expr {$VDD - 0.25}] 0.5 [expr {$VDD + 0.25}]] \
        VSS [list [expr {$width - 0.5}] [expr {$VSS - 0.25}] $width [expr {$VSS + 0.25}]]]

    # The resistor reaches left of the origin, and a placement moves the cell's corner. The
    # macro also needs the strip that LX lands on.
    select top cell
    set ::tap_left [lindex [box values] 0]
    select clear
    set ::tap_lx [list [expr {$mim_x + 3.96}] [expr {$mim_y + 0.06}] [expr {$mim_y + 2.94}]]

    box values 0 0 0 0
    units $units_saved
}
