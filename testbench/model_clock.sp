* clock path of the slice from the clock pins to ck0 and ck180
* dvdd moves every clock supply together for the supply slope
vvdd_clk vdd_clk 0 pwl(0 0 50p {vdd+dvdd})
vvdd_tx vdd_tx 0 pwl(0 0 50p {vdd+dvdd})
xckrx ck_p ck_n ck_in vdd_clk 0 clk_rx
xdelay ck_in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6
+ dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13
+ dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20
+ dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27
+ dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34
+ dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41
+ dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48
+ dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55
+ dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62
+ ck_delayed vdd_clk 0 delay_line
xbufrx ck_delayed ck0 ck180 vdd_clk 0 clk_buf
xbuftx ck_in tck tckb vdd_tx 0 clk_buf

* the loads of rx_slice, rx_div and the write path are capacitors, as in the lane's front run
cck0_load ck0 0 25f
cck180_load ck180 0 25f
ctck_load tck 0 25f
ctckb_load tckb 0 25f
