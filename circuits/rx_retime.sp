.subckt rx_retime d clk q vdd vss

* capture clock
* four gates after the opposite phase's strongarm clock, one of them a copy of the rs_latch
* nand, so the capture moves with the mux output over corners and sits near the middle of
* the one ui that the output holds each bit.
Nclk_a_n clk_b clk vss vss nmos_lvt l=20n nfin=1 $ light load on the strongarm clock
Nclk_a_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1 $ light load on the strongarm clock
Nclk_nand_p clk_c clk_b vdd vdd pmos_lvt l=20n nfin=2 $ the rs_latch nand, its other input held on
Nclk_nand_n clk_c clk_b clk_stack vss nmos_lvt l=20n nfin=2 $ the rs_latch nand, its other input held on
Nclk_foot_n clk_stack vdd vss vss nmos_lvt l=20n nfin=2 $ the rs_latch nand, its other input held on
Nclk_c_n clk_e clk_c vss vss nmos_lvt l=20n nfin=1 $ delay stage
Nclk_c_p clk_e clk_c vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Nclk_b_n clk_d clk_e vss vss nmos_lvt l=20n nfin=2 $ drives four flop clock gates
Nclk_b_p clk_d clk_e vdd vdd pmos_lvt l=20n nfin=2 $ drives four flop clock gates

* true single-phase flop, positive edge, inverting
Nin_up_p in_stack d vdd vdd pmos_lvt l=20n nfin=2 $ two-stack pull-up
Nin_clk_p node_a clk_d in_stack vdd pmos_lvt l=20n nfin=2 $ two-stack pull-up
Nin_n node_a d vss vss nmos_lvt l=20n nfin=1 $ single pull-down
Npre_p node_b clk_d vdd vdd pmos_lvt l=20n nfin=1 $ precharge, half period to act
Neval_n node_b node_a eval_stack vss nmos_lvt l=20n nfin=2 $ fast evaluate limits the output glitch
Neval_clk_n eval_stack clk_d vss vss nmos_lvt l=20n nfin=2 $ fast evaluate limits the output glitch
Nout_p q_b node_b vdd vdd pmos_lvt l=20n nfin=2 $ output stage
Nout_clk_n q_b clk_d out_stack vss nmos_lvt l=20n nfin=1 $ weak, so a late fall of node_b glitches little
Nout_n out_stack node_b vss vss nmos_lvt l=20n nfin=1 $ weak, so a late fall of node_b glitches little

* output
* q_b is loaded so that d changes no earlier than 100 ps after the sampling edge
* at the fast corner. delay added here leaves the capture instant alone.
Cdelay q_b vss {0.4f*cfac}
Nbuf_n q q_b vss vss nmos_lvt l=20n nfin=2 $ drives the demux flops
Nbuf_p q q_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the demux flops

Cw_clk_b clk_b vss {wire*cfac}
Cw_clk_c clk_c vss {wire*cfac}
Cw_clk_stack clk_stack vss {wire*cfac}
Cw_clk_e clk_e vss {wire*cfac}
Cw_clk_d clk_d vss {wire*cfac}
Cw_in_stack in_stack vss {wire*cfac}
Cw_node_a node_a vss {wire*cfac}
Cw_node_b node_b vss {wire*cfac}
Cw_eval_stack eval_stack vss {wire*cfac}
Cw_q_b q_b vss {wire*cfac}
Cw_out_stack out_stack vss {wire*cfac}
Cw_q q vss {wire*cfac}
.ends rx_retime
