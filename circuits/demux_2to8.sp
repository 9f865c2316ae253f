.subckt demux_2to8 d_even d_odd c4i c4ib c4q c4qb c2 c2b rx_data_0 rx_data_1 rx_data_2 rx_data_3 rx_data_4 rx_data_5 rx_data_6 rx_data_7 rx_clk2g vdd vss

* data delay
* the capture clocks trail ck0 and ck180 by the divider delay (34 ps at ss), which
* leaves the hold side short, so the data is held back by two inverters that track it
Neven_p1 even_mid d_even vdd vdd pmos_lvt l=20n nfin=1 $ delay element, light load on d_even
Neven_n1 even_mid d_even vss vss nmos_lvt l=20n nfin=1 $ delay element, light load on d_even
Neven_p2 even_delayed even_mid vdd vdd pmos_lvt l=20n nfin=1 $ delay element
Neven_n2 even_delayed even_mid vss vss nmos_lvt l=20n nfin=1 $ delay element
Nodd_p1 odd_mid d_odd vdd vdd pmos_lvt l=20n nfin=1 $ delay element, light load on d_odd
Nodd_n1 odd_mid d_odd vss vss nmos_lvt l=20n nfin=1 $ delay element, light load on d_odd
Nodd_p2 odd_delayed odd_mid vdd vdd pmos_lvt l=20n nfin=1 $ delay element
Nodd_n2 odd_delayed odd_mid vss vss nmos_lvt l=20n nfin=1 $ delay element

* capture at 4 GHz
Xeven0 even_delayed c4i even0 vdd vss demux_flop
Xeven1 even_delayed c4ib even1 vdd vss demux_flop
Xodd0 odd_delayed c4q odd0 vdd vss demux_flop
Xodd1 odd_delayed c4qb odd1 vdd vss demux_flop

* even0 changes on the c4i edges that also move c2, so it is moved to c4ib first
Xeven0_retime even0 c4ib even0_retimed vdd vss demux_flop

* first half word on c2b
Xword0 even0_retimed c2b word0 vdd vss demux_flop
Xword1 odd0 c2b word1 vdd vss demux_flop
Xword2 even1 c2b word2 vdd vss demux_flop
Xword3 odd1 c2b word3 vdd vss demux_flop

* output register on rx_clk2g
Xout0 word0 rx_clk2g rx_data_0 vdd vss demux_flop
Xout1 word1 rx_clk2g rx_data_1 vdd vss demux_flop
Xout2 word2 rx_clk2g rx_data_2 vdd vss demux_flop
Xout3 word3 rx_clk2g rx_data_3 vdd vss demux_flop
Xout4 even0_retimed rx_clk2g rx_data_4 vdd vss demux_flop
Xout5 odd0 rx_clk2g rx_data_5 vdd vss demux_flop
Xout6 even1 rx_clk2g rx_data_6 vdd vss demux_flop
Xout7 odd1 rx_clk2g rx_data_7 vdd vss demux_flop

* word clock buffer
Nclk_p1 clk2g_b c2 vdd vdd pmos_lvt l=20n nfin=4 $ fan-out of four into the driver
Nclk_n1 clk2g_b c2 vss vss nmos_lvt l=20n nfin=3 $ fan-out of four into the driver
Nclk_p2 rx_clk2g clk2g_b vdd vdd pmos_lvt l=20n nfin=16 $ 10 fF plus eight flops
Nclk_n2 rx_clk2g clk2g_b vss vss nmos_lvt l=20n nfin=12 $ 10 fF plus eight flops

* wire load
Cw_even_mid even_mid vss {wire*cfac}
Cw_even_delayed even_delayed vss {wire*cfac}
Cw_odd_mid odd_mid vss {wire*cfac}
Cw_odd_delayed odd_delayed vss {wire*cfac}
Cw_even0 even0 vss {wire*cfac}
Cw_even1 even1 vss {wire*cfac}
Cw_odd0 odd0 vss {wire*cfac}
Cw_odd1 odd1 vss {wire*cfac}
Cw_even0_retimed even0_retimed vss {wire*cfac}
Cw_word0 word0 vss {wire*cfac}
Cw_word1 word1 vss {wire*cfac}
Cw_word2 word2 vss {wire*cfac}
Cw_word3 word3 vss {wire*cfac}
Cw_clk2g_b clk2g_b vss {wire*cfac}
Cw_rx_clk2g rx_clk2g vss {wire*cfac}
Cw_rx_data_0 rx_data_0 vss {wire*cfac}
Cw_rx_data_1 rx_data_1 vss {wire*cfac}
Cw_rx_data_2 rx_data_2 vss {wire*cfac}
Cw_rx_data_3 rx_data_3 vss {wire*cfac}
Cw_rx_data_4 rx_data_4 vss {wire*cfac}
Cw_rx_data_5 rx_data_5 vss {wire*cfac}
Cw_rx_data_6 rx_data_6 vss {wire*cfac}
Cw_rx_data_7 rx_data_7 vss {wire*cfac}
.ends
