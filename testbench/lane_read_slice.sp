* the read lane's slice: dq_slice with its read path, clock path and pad as transistors; the write path's
* tx_div and ser_8to2 are left out and their clock inputs are capacitors on tck and tckb. tx_mux keeps
* switching bench streams into pod_driver, which only drv_en holds off the pad, so a transmit side that
* disturbs the read shows in the read's errors and eye
.subckt dq_slice_read dq ck_p ck_n stream_a stream_b rx_data_0 rx_data_1 rx_data_2 rx_data_3 rx_data_4 rx_data_5
+ rx_data_6 rx_data_7 rx_clk2g term_en drv_en cal_en div_rst_n dfe_force_0 dfe_force_1 dly_therm_0
+ dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8
+ dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15
+ dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22
+ dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29
+ dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36
+ dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43
+ dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50
+ dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57
+ dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 hi_code_0 hi_code_1 hi_code_2
+ hi_code_3 hi_code_4 hi_code_5 hi_code_6 lo_code_0 lo_code_1 lo_code_2 lo_code_3 lo_code_4
+ lo_code_5 lo_code_6 trim_e_hi_0 trim_e_hi_1 trim_e_hi_2 trim_e_hi_3 trim_e_hi_4 trim_e_hi_5
+ trim_e_lo_0 trim_e_lo_1 trim_e_lo_2 trim_e_lo_3 trim_e_lo_4 trim_e_lo_5 trim_o_hi_0 trim_o_hi_1
+ trim_o_hi_2 trim_o_hi_3 trim_o_hi_4 trim_o_hi_5 trim_o_lo_0 trim_o_lo_1 trim_o_lo_2 trim_o_lo_3
+ trim_o_lo_4 trim_o_lo_5 vdd_rx vdd_clk vdd_tx vdd_term vss

* pad
xesd dq vdd_tx vss pad_esd
xterm dq term_en vdd_term vss rx_term
xdriver tx_serial drv_en dq vdd_tx vss pod_driver

* thresholds
xdac hi_code_0 hi_code_1 hi_code_2 hi_code_3 hi_code_4 hi_code_5 hi_code_6 lo_code_0 lo_code_1
+ lo_code_2 lo_code_3 lo_code_4 lo_code_5 lo_code_6 vref_hi vref_lo vdd_rx vss ref_dac

* clock path
xckrx ck_p ck_n ck_in vdd_clk vss clk_rx
xdelay ck_in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6
+ dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13
+ dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20
+ dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27
+ dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34
+ dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41
+ dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48
+ dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55
+ dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62
+ ck_delayed vdd_clk vss delay_line
xbufrx ck_delayed ck0 ck180 vdd_clk vss clk_buf
xbuftx ck_in tck tckb vdd_tx vss clk_buf

* gate load of tx_div and ser_8to2, scaled by their clock fins (50 and 35) from the write clock run's 25 fF
* for the 25 fins of ser_8to2 and tx_mux
ctck_load tck vss {50f*cfac}
ctckb_load tckb vss {35f*cfac}

* transmit serialiser's last stage, switching with the driver held off
xmux stream_a stream_b tck tckb tx_serial vdd_tx vss tx_mux

* read path
xsampler dq vref_hi vref_lo ck0 ck180 cal_en dfe_force_0 dfe_force_1 trim_e_hi_0 trim_e_hi_1
+ trim_e_hi_2 trim_e_hi_3 trim_e_hi_4 trim_e_hi_5 trim_e_lo_0 trim_e_lo_1 trim_e_lo_2 trim_e_lo_3
+ trim_e_lo_4 trim_e_lo_5 trim_o_hi_0 trim_o_hi_1 trim_o_hi_2 trim_o_hi_3 trim_o_hi_4 trim_o_hi_5
+ trim_o_lo_0 trim_o_lo_1 trim_o_lo_2 trim_o_lo_3 trim_o_lo_4 trim_o_lo_5 d_even d_odd vdd_rx vss
+ rx_slice
xrxdiv ck180 ck0 div_rst_n rx4i rx4ib rx4q rx4qb rx2 rx2b vdd_rx vss clk_div
xdemux d_even d_odd rx4i rx4ib rx4q rx4qb rx2 rx2b rx_data_0 rx_data_1 rx_data_2 rx_data_3
+ rx_data_4 rx_data_5 rx_data_6 rx_data_7 rx_clk2g vdd_rx vss demux_2to8
.ends
