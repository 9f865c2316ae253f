* the write lane's slice: dq_slice with its write path, the clock path that times it and the pad as transistors;
* the delay line's input is a capacitor on ck_in as in the write clock run, and the four samplers stay on the
* pad, sampling on bench clocks with their reference and trims tied to the rails, since no read path follows them
.subckt dq_slice_write dq ck_p ck_n ck0 ck180 tx_data_0 tx_data_1 tx_data_2 tx_data_3 tx_data_4 tx_data_5
+ tx_data_6 tx_data_7 tx_clk2g term_en drv_en div_rst_n vdd_rx vdd_clk vdd_tx vdd_term vss

* pad
xesd dq vdd_tx vss pad_esd
xterm dq term_en vdd_term vss rx_term
xdriver tx_serial drv_en dq vdd_tx vss pod_driver

* samplers on the pad, switching as in a read so that their kick-back reaches the write
xsampler_e_hi dq vdd_rx ck0 ck180 vss vss vss vss vss vss vss e_hi_pad e_hi_ref vdd_rx vss cs_sampler
xsampler_e_lo dq vdd_rx ck0 ck180 vss vss vss vss vss vss vss e_lo_pad e_lo_ref vdd_rx vss cs_sampler
xsampler_o_hi dq vdd_rx ck180 ck0 vss vss vss vss vss vss vss o_hi_pad o_hi_ref vdd_rx vss cs_sampler
xsampler_o_lo dq vdd_rx ck180 ck0 vss vss vss vss vss vss vss o_lo_pad o_lo_ref vdd_rx vss cs_sampler

* clock path
xckrx ck_p ck_n ck_in vdd_clk vss clk_rx
cck_in_load ck_in vss {6f*cfac}
xbuftx ck_in tck tckb vdd_tx vss clk_buf

* write path
xtxdiv tck tckb div_rst_n tx4i tx4ib tx4q tx4qb tx2 tx2b vdd_tx vss clk_div
xbuf2g tx2 tx_clk2g tx2_unused vdd_tx vss clk_buf
xserial tx_data_0 tx_data_1 tx_data_2 tx_data_3 tx_data_4 tx_data_5 tx_data_6 tx_data_7 tx4i tx4ib
+ tx4q tx4qb tx2 tx2b tck tckb stream_a stream_b vdd_tx vss ser_8to2
xmux stream_a stream_b tck tckb tx_serial vdd_tx vss tx_mux
.ends
