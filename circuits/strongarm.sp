.subckt strongarm in_p in_n clk out_p out_n vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8 $ as wide as both pair devices, so the pair integrates fast at ss
Nin_p node_p in_p tail vss nmos_lvt l=20n nfin=4 $ gm for a 3 mV input at ss, about 0.2 fF on c_d of the sampler
Nin_n node_n in_n tail vss nmos_lvt l=20n nfin=4 $ gm for a 3 mV input at ss, about 0.2 fF on c_d of the sampler
Nlatch_n_n out_n out_p node_p vss nmos_lvt l=20n nfin=4 $ regeneration against the rs_latch load, 10 mV decided before the precharge at ss
Nlatch_n_p out_p out_n node_n vss nmos_lvt l=20n nfin=4 $ regeneration against the rs_latch load, 10 mV decided before the precharge at ss
Nlatch_p_n out_n out_p vdd vdd pmos_lvt l=20n nfin=3 $ regeneration, and holds the high output against the nand input
Nlatch_p_p out_p out_n vdd vdd pmos_lvt l=20n nfin=3 $ regeneration, and holds the high output against the nand input
Npre_n out_n clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within the reset phase
Npre_p out_p clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within the reset phase
Nreset_p node_p clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the last decision from the pair drains
Nreset_n node_n clk vdd vdd pmos_lvt l=20n nfin=1 $ clears the last decision from the pair drains
Cw_tail tail vss {wire*cfac}
Cw_node_p node_p vss {wire*cfac}
Cw_node_n node_n vss {wire*cfac}
Cw_out_p out_p vss {wire*cfac}
Cw_out_n out_n vss {wire*cfac}
.ends strongarm
