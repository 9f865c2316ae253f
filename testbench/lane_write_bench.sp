* the slice for the write
xdut dq ck_p ck_n ck0 ck180 tx_data_0 tx_data_1 tx_data_2 tx_data_3 tx_data_4 tx_data_5 tx_data_6 tx_data_7
+ tx_clk2g term_en drv_en div_rst_n vdd_rx vdd_clk vdd_tx vdd_term 0 dq_slice_write

* input of the logic that takes the slice's clock
cload_txclk tx_clk2g 0 5f
