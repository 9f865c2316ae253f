###############################################################################
# Created by write_sdc
###############################################################################
current_design dq_part
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name tx_clk2g -period 500.0000 [get_ports {tx_clk2g}]
set_propagated_clock [get_clocks {tx_clk2g}]
create_generated_clock -name word_clk -source [get_ports {tx_clk2g}] -divide_by 4 [get_ports {word_clk}]
set_propagated_clock [get_clocks {word_clk}]
create_clock -name rx_clk2g_0 -period 500.0000 [get_ports {rx_clk2g[0]}]
set_propagated_clock [get_clocks {rx_clk2g_0}]
create_clock -name rx_clk2g_1 -period 500.0000 [get_ports {rx_clk2g[1]}]
set_propagated_clock [get_clocks {rx_clk2g_1}]
set_clock_latency -source 100.0000 [get_clocks {word_clk}]
set_input_delay 400.0000 -clock [get_clocks {word_clk}] -add_delay -reference_pin [get_pins {lane[1].check.words[8]$_DFFE_PN0P_/CLK}] [get_ports {count_clear}]
set_max_delay\
    -from [get_ports {rst_n}] 500.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {dly_therm[125]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[124]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[123]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[122]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[121]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[120]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[119]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[118]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[117]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[116]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[115]}]
set_load -pin_load 2.0000 [get_ports {dly_therm[114]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wr_word[4]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wr_word[3]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wr_word[2]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wr_word[1]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {wr_word[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
