# Every bit's own ports sit on the die edge beside its hardened bit, the register bus on the left edge and
# the clocks, reset and status on the right.
source $::env(FLOW_DIR)/lanes.tcl

set per_lane {dly_therm hi_code lo_code trim cal_en dfe_force term_en drv_en rx_clk2g rx_data tx_data rd_word
  rd_valid wr_word}

set dbu [[ord::get_db_block] getDbUnitsPerMicron]
lassign [lane_places] places width pitch
set lanes [dict size $places]

set bits {}
set register_pins {}
set other_pins {}
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getSigType] in {POWER GROUND}} continue
  set name [$bterm getName]
  if {![regexp {^(\w+)(?:\[(\d+)\])?$} $name -> base index]} { error "port $name has no plain name" }
  if {$base in $per_lane} {
    if {$index eq ""} { error "port $name of every bit has no index" }
    dict lappend bits $base [list $index $name]
  } elseif {[string match reg_* $base]} {
    lappend register_pins $name
  } else {
    lappend other_pins $name
  }
}

set lane_pins {}
foreach base $per_lane {
  if {![dict exists $bits $base]} { error "the top has no port $base" }
  set ports [dict get $bits $base]
  if {[llength $ports] % $lanes} { error "$base has [llength $ports] bits, not a multiple of $lanes lanes" }
  set share [expr {[llength $ports] / $lanes}]
  foreach port $ports {
    lassign $port index name
    dict lappend lane_pins [expr {$index / $share}] $name
  }
}

set margin [expr {($pitch - $width) / 2}]
dict for {lane place} $places {
  lassign $place inst x y orientation edge
  set from [expr {double($x - $margin) / $dbu}]
  set to [expr {double($x + $width + $margin) / $dbu}]
  set_io_pin_constraint -pin_names [dict get $lane_pins $lane] -region [format "%s:%.3f-%.3f" $edge $from $to]
}
set_io_pin_constraint -pin_names $register_pins -region left:*
set_io_pin_constraint -pin_names $other_pins -region right:*
