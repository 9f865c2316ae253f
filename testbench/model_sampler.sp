* one sampler chain as in rx_slice: cs_sampler, its strongarm on the opposite phase and an rs_latch as the strongarm's load
* the strongarm clock repeats rx_slice's three inverters after the opposite clock
.subckt model_sampler_chain pad vref ck ckb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 out_pad out_ref ck_sa q vdd vss
Nsa_1n sa_1 ckb vss vss nmos_lvt l=20n nfin=1
Nsa_1p sa_1 ckb vdd vdd pmos_lvt l=20n nfin=1
Nsa_2n sa_2 sa_1 vss vss nmos_lvt l=20n nfin=1
Nsa_2p sa_2 sa_1 vdd vdd pmos_lvt l=20n nfin=1
Nsa_3n ck_sa sa_2 vss vss nmos_lvt l=20n nfin=3
Nsa_3p ck_sa sa_2 vdd vdd pmos_lvt l=20n nfin=3
Csa sa_2 vss {0.4f*cfac}
Ccal_off cal_en vss {wire*cfac}
Rcal_off cal_en vss 1k
Xsampler pad vref ck ckb cal_en trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 out_pad out_ref vdd vss cs_sampler
Xstrongarm out_ref out_pad ck_sa reset_b set_b vdd vss strongarm
Xlatch set_b reset_b q q_b vdd vss rs_latch
Cw_sa_1 sa_1 vss {wire*cfac}
Cw_sa_2 sa_2 vss {wire*cfac}
Cw_ck_sa ck_sa vss {wire*cfac}
Cw_out_pad out_pad vss {wire*cfac}
Cw_out_ref out_ref vss {wire*cfac}
Cw_set_b set_b vss {wire*cfac}
Cw_reset_b reset_b vss {wire*cfac}
Cw_q q vss {wire*cfac}
Cw_q_b q_b vss {wire*cfac}
.ends model_sampler_chain

* sampler clocks from clk_buf, fed by a bench clock behind 100 ohm
vsample_clock sample_clock_src 0 pulse(0 {vdd} {clock_start} 15p 15p 47.5p 125p)
rsample_clock sample_clock_src sample_clock 100
xsample_buffer sample_clock ck0 ck180 vdd 0 clk_buf
