* the slice for the read
xdut dq ck_p ck_n stream_a stream_b rx_data_0 rx_data_1 rx_data_2 rx_data_3 rx_data_4 rx_data_5 rx_data_6 rx_data_7
+ rx_clk2g term_en drv_en cal_en div_rst_n dfe_force_0 dfe_force_1 dly_therm_0 dly_therm_1
+ dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9
+ dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16
+ dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23
+ dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30
+ dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37
+ dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44
+ dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51
+ dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58
+ dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 hi_code_0 hi_code_1 hi_code_2 hi_code_3
+ hi_code_4 hi_code_5 hi_code_6 lo_code_0 lo_code_1 lo_code_2 lo_code_3 lo_code_4 lo_code_5
+ lo_code_6 trim_e_hi_0 trim_e_hi_1 trim_e_hi_2 trim_e_hi_3 trim_e_hi_4 trim_e_hi_5 trim_e_lo_0
+ trim_e_lo_1 trim_e_lo_2 trim_e_lo_3 trim_e_lo_4 trim_e_lo_5 trim_o_hi_0 trim_o_hi_1 trim_o_hi_2
+ trim_o_hi_3 trim_o_hi_4 trim_o_hi_5 trim_o_lo_0 trim_o_lo_1 trim_o_lo_2 trim_o_lo_3 trim_o_lo_4
+ trim_o_lo_5 vdd_rx vdd_clk vdd_tx vdd_term 0 dq_slice_read

* inputs of the logic that takes the slice's outputs
cload_rx0 rx_data_0 0 1f
cload_rx1 rx_data_1 0 1f
cload_rx2 rx_data_2 0 1f
cload_rx3 rx_data_3 0 1f
cload_rx4 rx_data_4 0 1f
cload_rx5 rx_data_5 0 1f
cload_rx6 rx_data_6 0 1f
cload_rx7 rx_data_7 0 1f
cload_rxclk rx_clk2g 0 5f
