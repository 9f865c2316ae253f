* a retime flop for the offset bench's pruning tests: two clock stages and a flop behind them
.subckt rx_retime d clk q vdd vss
Nclk_a_n clk_b clk vss vss nmos_lvt l=20n nfin=1 $ first clock stage
Nclk_a_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1
Nclk_nand_n clk_d clk_b clk_stack vss nmos_lvt l=20n nfin=2
Nclk_foot_n clk_stack vdd vss vss nmos_lvt l=20n nfin=2
Nclk_nand_p clk_d clk_b vdd vdd pmos_lvt
+ l=20n nfin=2
Nin_n node_a d vss vss nmos_lvt l=20n nfin=1
Npre_p node_b clk_d vdd vdd pmos_lvt l=20n nfin=1
Neval_n node_b node_a eval_stack vss nmos_lvt l=20n nfin=2
Neval_clk_n eval_stack clk_d vss vss nmos_lvt l=20n nfin=2
Nout_n q node_b vss vss nmos_lvt l=20n nfin=2
Cdelay node_b vss {0.4f*cfac}
Cw_clk_b clk_b vss {wire*cfac}
Cw_node_a node_a vss {wire*cfac}
.ends rx_retime
