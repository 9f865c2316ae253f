source /opt/signoff/sdc.tcl

set tx_period 500
set rx_period 500
set word_divide 4
set word_period [expr {$tx_period * $word_divide}]

# The divider's clock-to-output after the tx_clk2g edge, taken above clk_div's 98 ps at ss. One value
# serves both edges because early and late source latencies are not removed as common to launch and capture.
set divider_latency 100

set port_delay_pct 20
set load_ff 2.0
set driver BUFx2_ASAP7_75t_R

# clocks
create_clock -name tx_clk2g -period $tx_period [get_ports tx_clk2g]
create_generated_clock -name word_clk -source [get_ports tx_clk2g] -divide_by $word_divide [get_ports word_clk]
set_clock_latency -source $divider_latency [get_clocks word_clk]

set lanes [llength [get_ports rx_clk2g*]]
for {set i 0} {$i < $lanes} {incr i} {
  create_clock -name rx_clk2g_$i -period $rx_period [get_ports "rx_clk2g\[$i\]"]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set word_inputs {}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {[string match rx_clk2g* $name] || [string match rx_data* $name] || $name in {tx_clk2g word_clk rst_n}} continue
  lappend word_inputs $port
}
set word_outputs {}
foreach port [all_outputs] {
  if {![string match tx_data* [get_full_name $port]]} { lappend word_outputs $port }
}

set_driving_cell -lib_cell $driver [concat $word_inputs [get_ports rx_data*] [get_ports rst_n]]
set_load $load_ff [all_outputs]

set word_delay [expr {$word_period * $port_delay_pct / 100.0}]
set word_clock [at_mean_arrival word_clk]
set_input_delay {*}$word_clock $word_delay $word_inputs
set_output_delay {*}$word_clock $word_delay $word_outputs

set rx_delay [expr {$rx_period * $port_delay_pct / 100.0}]
for {set i 0} {$i < $lanes} {incr i} {
  set lane_data {}
  for {set b 0} {$b < 8} {incr b} { lappend lane_data [get_ports "rx_data\[[expr {$i * 8 + $b}]\]"] }
  set_input_delay {*}[at_mean_arrival rx_clk2g_$i] $rx_delay $lane_data
}

# The write registers take the falling edge of tx_clk2g on their own clock pins, so the budget counts from
# that edge's arrival at the register nearest the mean, at each corner, as the word ports' budgets do. The
# reference pin also keeps the budget on the present tree, where a number taken after the tree was built
# would stay fixed while routing moves the arrival.
set tx_delay [expr {$tx_period * $port_delay_pct / 100.0}]
set_output_delay {*}[at_mean_arrival tx_clk2g] -clock_fall $tx_delay [get_ports tx_data*]

# Every byte of a write word leaves on the second to fifth falling edge of tx_clk2g after the word_clk edge
# that launched it, and is taken from wr_word on the fourth at the latest, so wr_word gets two cycles.
set write_words [get_ports wr_word*]
if {[llength $write_words] == 0} { error "no wr_word ports" }
set_multicycle_path 2 -setup -end -from $write_words
set_multicycle_path 1 -hold -end -from $write_words

# The reset is asserted asynchronously and released through a synchroniser in each domain, so it keeps
# a bound on its arrival and has no removal check.
set_max_delay $tx_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
