# The ports that serve the bit's own analog slice and the user face the die edge, and the engine's ports
# face the band between the two rows of bits. The top flips its far row, so bottom always faces outward.
set outward {therm hi lo trim rx_clk2g rx_data rd_word rd_valid}

set outward_pins {}
set inward_pins {}
set bases {}
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getSigType] in {POWER GROUND}} continue
  set name [$bterm getName]
  if {![regexp {^(\w+)(\[\d+\])?$} $name -> base]} { error "port $name has no plain name" }
  dict set bases $base 1
  if {$base in $outward} { lappend outward_pins $name } else { lappend inward_pins $name }
}
foreach base $outward {
  if {![dict exists $bases $base]} { error "the block has no port $base" }
}

set_io_pin_constraint -pin_names $outward_pins -region bottom:*
set_io_pin_constraint -pin_names $inward_pins -region top:*
