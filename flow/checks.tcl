# fcal routed block: unrouted nets, antenna violations, size and cell count
read_db $::env(CHECK_ODB)
set block [ord::get_db_block]

set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller] && ![string match "*tapvpwrvgnd*" [[$inst getMaster] getName]]} {
    incr cells
  }
}

set die [$block getDieArea]
set units [$block getDefUnits]
puts "unrouted_nets $unrouted"
puts "antenna_nets [check_antennas]"
puts "cells $cells"
puts "width_um [expr {double([$die dx]) / $units}]"
puts "height_um [expr {double([$die dy]) / $units}]"
