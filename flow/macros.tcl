# The 16 blocks stand in a 4 x 4 array, two columns and two rows against each edge of the core, so the
# engine's cells fill the cross between them and every block sits next to the engine.
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
# rows between neighbouring blocks, so that the clock tree can place a leaf buffer between their clock pins
set gap [expr {round((2 * $::env(MACRO_ROWS_HALO_X) + 8) * $dbu)}]
set channel_min [expr {10 * $dbu}]

set lanes {}
foreach inst [find_macros] {
  if {![regexp {(\d+)\D*slice$} [$inst getName] -> lane]} { error "macro [$inst getName] is no lane's slice" }
  lappend lanes [list $lane $inst]
}
if {[llength $lanes] != 16} { error "[llength $lanes] lane macros, expected 16" }
set lanes [lsort -integer -index 0 $lanes]

set master [[lindex $lanes 0 1] getMaster]
set width [$master getWidth]
set height [$master getHeight]
set site [[lindex [$block getRows] 0] getSite]

proc places {low high size gap} {
  set first [expr {$low + $gap}]
  set last [expr {$high - $gap - $size}]
  return [list $first [expr {$first + $size + $gap}] [expr {$last - $size - $gap}] $last]
}
set columns [places [$core xMin] [$core xMax] $width $gap]
set rows [places [$core yMin] [$core yMax] $height $gap]
foreach {name places} [list columns $columns rows $rows] {
  set channel [expr {[lindex $places 2] - [lindex $places 1] - ($name eq "columns" ? $width : $height)}]
  if {$channel < $channel_min} { error "the engine's channel between the $name is [expr {$channel / double($dbu)}] um, under 10 um: raise the core" }
}

foreach entry $lanes {
  lassign $entry lane inst
  set x [lindex $columns [expr {$lane % 4}]]
  set y [lindex $rows [expr {$lane / 4}]]
  set x [expr {[$core xMin] + ($x - [$core xMin]) / [$site getWidth] * [$site getWidth]}]
  set y [expr {[$core yMin] + ($y - [$core yMin]) / [$site getHeight] * [$site getHeight]}]
  place_macro -macro_name [$inst getName] -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
    -orientation R0
}
