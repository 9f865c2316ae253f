* supplies ramp up from zero, since the run starts from rest rather than from an operating point
vvdd_rx vdd_rx 0 pwl(0 0 50p {vdd})
vvdd_clk vdd_clk 0 pwl(0 0 50p {vdd})
vvdd_tx vdd_tx 0 pwl(0 0 50p {vdd})
vvdd_term vdd_term 0 pwl(0 0 50p {vdd})
vvdd_dram vdd_dram 0 pwl(0 0 50p {vdd})
vbench_on bench_on 0 pwl(0 0 50p {vdd})
