source /opt/signoff/sdc.tcl

set word_period 2000
set rx_period 500

# Budgets at the block's pins in percent of the period. The engine's and the top's paths get the larger
# share, so the block keeps its word-clock pins close to its registers. The register read select passes
# through the block to the engine's read mux, so that path gets its own split.
set word_input_pct 70
set word_output_pct 70
set select_input_pct 40
set select_output_pct 30
set rx_input_pct 30
set reset_pct 60

set load_ff 2.0
set driver BUFx2_ASAP7_75t_R

# clocks
create_clock -name word_clk -period $word_period [get_ports clk]
create_clock -name rx_clk2g -period $rx_period [get_ports rx_clk2g]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
proc names {objects} {
  set found {}
  foreach object $objects { lappend found [get_full_name $object] }
  return $found
}

proc ports_named {patterns} {
  set found {}
  foreach pattern $patterns {
    set ports [get_ports -quiet $pattern]
    if {![llength $ports]} { error "no port matches $pattern" }
    lappend found {*}$ports
  }
  return $found
}

set select_inputs [ports_named {field* trim_select*}]
set select_outputs [ports_named {value* trim_selected*}]
set rx_inputs [ports_named rx_data*]
set apart [concat {clk rx_clk2g rst_n_async} [names $select_inputs] [names $rx_inputs]]
set word_inputs {}
foreach port [all_inputs] {
  if {[get_full_name $port] ni $apart} { lappend word_inputs $port }
}
set word_outputs {}
foreach port [all_outputs] {
  if {[get_full_name $port] ni [names $select_outputs]} { lappend word_outputs $port }
}

set_driving_cell -lib_cell $driver [concat $word_inputs $select_inputs $rx_inputs [get_ports rst_n_async]]
set_load $load_ff [all_outputs]

set word_clock [at_mean_arrival word_clk]
set_input_delay {*}$word_clock [expr {$word_period * $word_input_pct / 100.0}] $word_inputs
set_output_delay {*}$word_clock [expr {$word_period * $word_output_pct / 100.0}] $word_outputs
set_input_delay {*}$word_clock [expr {$word_period * $select_input_pct / 100.0}] $select_inputs
set_output_delay {*}$word_clock [expr {$word_period * $select_output_pct / 100.0}] $select_outputs
set_input_delay {*}[at_mean_arrival rx_clk2g] [expr {$rx_period * $rx_input_pct / 100.0}] $rx_inputs

# The fifo's Gray write pointer reaches the first synchroniser flop within one rx_clk2g period, and an entry
# is read at least two word clocks after its pointer moved, so it gets one word clock. The synchroniser flop
# marks the pointer path, because synthesis merges a Gray bit with the equal bit of the binary count and the
# survivor may carry either name. The crossing has no hold requirement, and its zero minimum replaces the
# check between unrelated edges.
set synchronisers {}
set readers {}
foreach cell [all_registers -clock word_clk] {
  if {[string match {*write_gray_meta\[*} [get_full_name $cell]]} { lappend synchronisers $cell } else { lappend readers $cell }
}
if {[llength $synchronisers] != 2} { error "[llength $synchronisers] Gray pointer synchroniser flops, expected 2" }
set writers [all_registers -clock rx_clk2g]
set_max_delay $rx_period -ignore_clock_latency -from $writers -to $synchronisers
set_max_delay $word_period -ignore_clock_latency -from $writers -to $readers
set_min_delay 0 -ignore_clock_latency -from $writers -to [concat $synchronisers $readers]

# the bit slip setting enters the rx_clk2g domain unsynchronised and changes only while its words are unused
set_max_delay $word_period -ignore_clock_latency -from $readers -to $writers
set_min_delay 0 -ignore_clock_latency -from $readers -to $writers

# The reset is asserted asynchronously and released through the rx_clk2g synchroniser, so it keeps a share
# of the top's bound on its arrival and has no removal check.
set_max_delay [expr {$rx_period * $reset_pct / 100.0}] -from [get_ports rst_n_async]
set_false_path -hold -from [get_ports rst_n_async]
