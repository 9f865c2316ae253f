* instance lines of rx_slice, cut from circuits/rx_slice.sp, for the offset bench's copy and pruning tests
.subckt rx_slice pad vref_hi vref_lo ck0 ck180 cal_en dfe_force_0 dfe_force_1 trim_e_hi_0  trim_e_hi_1 trim_e_hi_2 trim_e_hi_3 trim_e_hi_4 trim_e_hi_5 trim_e_lo_0 trim_e_lo_1 trim_e_lo_2  trim_e_lo_3 trim_e_lo_4 trim_e_lo_5 trim_o_hi_0 trim_o_hi_1 trim_o_hi_2 trim_o_hi_3 trim_o_hi_4  trim_o_hi_5 trim_o_lo_0 trim_o_lo_1 trim_o_lo_2 trim_o_lo_3 trim_o_lo_4 trim_o_lo_5 d_even d_odd  vdd vss
Xsampler_e_hi pad vref_hi ck0 ck180 cal_en trim_e_hi_0 trim_e_hi_1 trim_e_hi_2 trim_e_hi_3 trim_e_hi_4 trim_e_hi_5 cs_e_hi_pad cs_e_hi_ref vdd vss cs_sampler
Xsampler_e_lo pad vref_lo ck0 ck180 cal_en trim_e_lo_0 trim_e_lo_1 trim_e_lo_2 trim_e_lo_3 trim_e_lo_4 trim_e_lo_5 cs_e_lo_pad cs_e_lo_ref vdd vss cs_sampler
Xsampler_o_hi pad vref_hi ck180 ck0 cal_en trim_o_hi_0 trim_o_hi_1 trim_o_hi_2 trim_o_hi_3 trim_o_hi_4 trim_o_hi_5 cs_o_hi_pad cs_o_hi_ref vdd vss cs_sampler
Xsampler_o_lo pad vref_lo ck180 ck0 cal_en trim_o_lo_0 trim_o_lo_1 trim_o_lo_2 trim_o_lo_3 trim_o_lo_4 trim_o_lo_5 cs_o_lo_pad cs_o_lo_ref vdd vss cs_sampler
Xstrongarm_e_hi cs_e_hi_ref cs_e_hi_pad ck_sa_even sa_e_hi_reset_b sa_e_hi_set_b vdd vss strongarm
Xstrongarm_e_lo cs_e_lo_ref cs_e_lo_pad ck_sa_even sa_e_lo_reset_b sa_e_lo_set_b vdd vss strongarm
Xstrongarm_o_hi cs_o_hi_ref cs_o_hi_pad ck_sa_odd sa_o_hi_reset_b sa_o_hi_set_b vdd vss strongarm
Xstrongarm_o_lo cs_o_lo_ref cs_o_lo_pad ck_sa_odd sa_o_lo_reset_b sa_o_lo_set_b vdd vss strongarm
Xlatch_e_hi sa_e_hi_set_b sa_e_hi_reset_b dec_e_hi dec_e_hi_b vdd vss rs_latch
Xlatch_e_lo sa_e_lo_set_b sa_e_lo_reset_b dec_e_lo dec_e_lo_b vdd vss rs_latch
Xlatch_o_hi sa_o_hi_set_b sa_o_hi_reset_b dec_o_hi dec_o_hi_b vdd vss rs_latch
Xlatch_o_lo sa_o_lo_set_b sa_o_lo_reset_b dec_o_lo dec_o_lo_b vdd vss rs_latch
Xmux_even dec_e_hi_b dec_e_lo_b mux_odd dfe_force_0 dfe_force_1 mux_even vdd vss dfe_mux
Xmux_odd dec_o_hi_b dec_o_lo_b mux_even dfe_force_0 dfe_force_1 mux_odd vdd vss dfe_mux
Xretime_even mux_even ck_sa_odd d_even vdd vss rx_retime
Xretime_odd mux_odd ck_sa_even d_odd vdd vss rx_retime
Cw_mux_even mux_even vss {wire*cfac}
Cw_d_even d_even vss {wire*cfac}
Cw_dec_e_hi dec_e_hi vss {wire*cfac}
.ends rx_slice
