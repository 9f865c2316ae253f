* write clock of the slice alone, for the tx_clk2g edges that time the lane's write words
xckrx ck_p ck_n ck_in vdd_clk 0 clk_rx
xbuftx ck_in tck tckb vdd_tx 0 clk_buf
xtxdiv tck tckb div_rst_n tx4i tx4ib tx4q tx4qb tx2 tx2b vdd_tx 0 clk_div
xbuf2g tx2 tx_clk2g tx2_unused vdd_tx 0 clk_buf

* the delay line, the serialiser and tx_mux are capacitors in this run only
cck_in_load ck_in 0 6f
ctck_load tck 0 25f
ctckb_load tckb 0 25f
ctx4i_load tx4i 0 8f
ctx4ib_load tx4ib 0 8f
ctx4q_load tx4q 0 8f
ctx4qb_load tx4qb 0 8f
ctx2b_load tx2b 0 8f
ctx_clk2g_load tx_clk2g 0 5f
