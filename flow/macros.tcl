source $::env(FLOW_DIR)/lanes.tcl

set dbu [[ord::get_db_block] getDbUnitsPerMicron]
lassign [lane_places] places
dict for {lane place} $places {
  lassign $place inst x y orientation
  place_macro -macro_name [$inst getName] -location [list [expr {double($x) / $dbu}] [expr {double($y) / $dbu}]] \
    -orientation $orientation
}
