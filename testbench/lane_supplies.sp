* supplies
vvdd_rx vdd_rx 0 {vdd}
vvdd_clk vdd_clk 0 {vdd}
vvdd_tx vdd_tx 0 {vdd}
vvdd_term vdd_term 0 {vdd}
vvdd_dram vdd_dram 0 {vdd}
vbench_on bench_on 0 {vdd}
