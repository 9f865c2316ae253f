* ref_dac with two samplers' reference inputs on each output, the samplers held in track
* every trim bit is on so that no trim plate floats, which would stall the operating point
vsupply vdd_rx 0 {vdd}
xdac hi_code_0 hi_code_1 hi_code_2 hi_code_3 hi_code_4 hi_code_5 hi_code_6 lo_code_0 lo_code_1 lo_code_2
+ lo_code_3 lo_code_4 lo_code_5 lo_code_6 vref_hi vref_lo vdd_rx 0 ref_dac
vtrack ck 0 0
vhold ckb 0 {vdd}
vcal cal_en 0 0
vtrim_on trim_on 0 {vdd}
vpad pad_src 0 {0.7*vdd}
rpad pad_src pad 24
xload_e_hi pad vref_hi ck ckb cal_en trim_on trim_on trim_on trim_on trim_on trim_on e_hi_pad e_hi_ref vdd_rx 0 cs_sampler
xload_o_hi pad vref_hi ck ckb cal_en trim_on trim_on trim_on trim_on trim_on trim_on o_hi_pad o_hi_ref vdd_rx 0 cs_sampler
xload_e_lo pad vref_lo ck ckb cal_en trim_on trim_on trim_on trim_on trim_on trim_on e_lo_pad e_lo_ref vdd_rx 0 cs_sampler
xload_o_lo pad vref_lo ck ckb cal_en trim_on trim_on trim_on trim_on trim_on trim_on o_lo_pad o_lo_ref vdd_rx 0 cs_sampler
