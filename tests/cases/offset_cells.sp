* cells for the offset bench's netlist tests
.subckt rs_latch set_b reset_b q q_b vdd vss
Nset_p q set_b vdd vdd pmos_lvt l=20n nfin=2
Nfb_p q q_b vdd vdd pmos_lvt l=20n nfin=2 $ kept comment
Nfb_n q q_b mid_q vss nmos_lvt
+ l=20n nfin=2
Nset_n mid_q set_b vss vss nmos_lvt l=20n nfin=2
Cw_q q vss {wire*cfac}
.ends rs_latch
.subckt strongarm in_p in_n clk out_p out_n vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=6
Nin_p node_p in_p tail vss l=20n nfin=3
.ends strongarm
