# Lone cap_mim_m3_1 units from the kit's generator, each extracted alone
# Magic extracts the metal4 over metal3 overlap across a MIM's own area as a capacitor between
# its plates, beside the device. We print it for each size in LONE_MIM_SIZES and fit an area and
# an edge coefficient to the first two.

crashbackups stop
drc off

set folder [expr {[info exists ::env(LONE_MIM_DIR)] ? $::env(LONE_MIM_DIR) : "build/lone_mim"}]
set sizes [expr {[info exists ::env(LONE_MIM_SIZES)] ? $::env(LONE_MIM_SIZES) : "25 14"}]
file mkdir $folder
cd $folder

# capacitance between the two nets of the unit's device line, in fF
proc lone_mim_plates {netlist} {
    set handle [open $netlist]
    set lines [split [read $handle] "\n"]
    close $handle

    set plates {}
    foreach line $lines {
        if {[string match "X*sky130_fd_pr__cap_mim_m3_1*" $line]} {
            set plates [lsort [lrange $line 1 2]]
        }
    }
    if {[llength $plates] != 2} {
        error "$netlist holds no MIM device"
    }

    set found {}
    foreach line $lines {
        if {![string match "C*" $line]} continue
        if {[lsort [lrange $line 1 2]] ne $plates} continue
        set value [lindex $line 3]
        if {![regexp {^([0-9.eE+-]+)f$} $value -> femto]} {
            error "$netlist: capacitor value $value is not in fF"
        }
        lappend found $femto
    }
    if {[llength $found] != 1} {
        error "$netlist: [llength $found] capacitors between the plates, expected one"
    }
    return [lindex $found 0]
}

proc lone_mim_extract {size} {
    set cell lone_mim_[string map {. p} $size]
    load $cell
    box values 0 0 0 0
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 [dict create w $size l $size]
    select top cell
    expand

    # the settings of the core's extraction
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.spice
    return [lone_mim_plates $cell.spice]
}

if {[catch {
    set area {}
    set edge {}
    set plates {}
    foreach size $sizes {
        set femto [lone_mim_extract $size]
        puts [format "lone_mim w=%s l=%s plates_ff=%.4f" $size $size $femto]
        lappend area [expr {$size * $size}]
        lappend edge [expr {4.0 * $size}]
        lappend plates $femto
    }
    if {[llength $sizes] < 2} {
        error "two sizes are needed for the coefficients"
    }

    # C = area_coefficient * w * l + edge_coefficient * 2 (w + l), from the first two sizes
    lassign $area a0 a1
    lassign $edge e0 e1
    lassign $plates c0 c1
    set determinant [expr {$a0 * $e1 - $a1 * $e0}]
    if {$determinant == 0} {
        error "the first two sizes are the same"
    }
    set area_coefficient [expr {($c0 * $e1 - $c1 * $e0) / $determinant}]
    set edge_coefficient [expr {($a0 * $c1 - $a1 * $c0) / $determinant}]
    puts [format "lone_mim area_ff_per_um2=%.6f edge_ff_per_um=%.6f" \
        $area_coefficient $edge_coefficient]
} problem]} {
    puts "lone_mim error: $problem"
    quit -noprompt
    exit 1
}
quit -noprompt
