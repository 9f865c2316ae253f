# The 16 hardened bits stand in two rows of 8 along the top and bottom edges of the die, as the bits of a
# byte lane stand along their pads, and the engine fills the band between the rows. The far row is
# mirrored (MX), so every bit's slice-facing edge faces the die edge and its engine-facing edge the band.

# x on a common multiple of the site width and of the M3, M5 and M7 pitches, so every bit of a row meets
# the tracks alike and the router analyses the pin access of one copy a row
set ::lane_grid_um 1.728
set ::lane_gap_um [expr {2 * $::env(MACRO_ROWS_HALO_X) + 4}]
set ::lane_band_min_um 10

proc lane_macros {} {
  set lanes {}
  foreach inst [find_macros] {
    if {![regexp {(\d+)\D*slice$} [$inst getName] -> lane]} { error "macro [$inst getName] is no lane's slice" }
    lappend lanes [list $lane $inst]
  }
  if {[llength $lanes] != 16} { error "[llength $lanes] lane macros, expected 16" }
  return [lsort -integer -index 0 $lanes]
}

# lane -> {x y orientation} of its lower-left corner in database units, and the edge that it faces
proc lane_places {} {
  set block [ord::get_db_block]
  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  set lanes [lane_macros]
  set master [[lindex $lanes 0 1] getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  set row [lindex [$block getRows] 0]
  set row_height [[$row getSite] getHeight]
  set row_y [lindex [$row getOrigin] 1]

  set grid [expr {round($::lane_grid_um * $dbu)}]
  set gap [expr {round($::lane_gap_um * $dbu)}]
  set halo [expr {round($::env(MACRO_ROWS_HALO_Y) * $dbu)}]
  set per_row [expr {[llength $lanes] / 2}]
  set pitch [expr {(($width + $gap + $grid - 1) / $grid) * $grid}]
  set span [expr {($per_row - 1) * $pitch + $width}]
  set first [expr {(([$core xMin] + [$core xMax] - $span) / 2 / $grid) * $grid}]
  set margin [expr {($pitch - $width) / 2}]
  if {$first < [$core xMin] + $margin || $first + $span > [$core xMax] - $margin} {
    error "$per_row lanes at a pitch of [expr {double($pitch) / $dbu}] um need [expr {double($span + 2 * $margin) / $dbu}] um of core width: widen the die"
  }

  set low [expr {[$core yMin] + $halo}]
  set low [expr {$row_y + (($low - $row_y + $row_height - 1) / $row_height) * $row_height}]
  set high [expr {[$core yMax] - $halo - $height}]
  set high [expr {$row_y + (($high - $row_y) / $row_height) * $row_height}]
  set band [expr {$high - $low - $height - 2 * $halo}]
  if {$band < $::lane_band_min_um * $dbu} {
    error "the engine's band between the rows is [expr {double($band) / $dbu}] um, under $::lane_band_min_um um: raise the die"
  }

  set places {}
  foreach entry $lanes {
    lassign $entry lane inst
    set column [expr {$lane % $per_row}]
    set x [expr {$first + $column * $pitch}]
    if {$lane < $per_row} {
      dict set places $lane [list $inst $x $low R0 bottom]
    } else {
      dict set places $lane [list $inst $x $high MX top]
    }
  }
  return [list $places $width $pitch]
}
