sampler-to-select chain at 16 Gb/s, every bit a set overdrive past the threshold that the dfe selects for it
.include ../circuits/pad_esd.sp
.include ../circuits/rx_term.sp
.include ../circuits/pod_driver.sp
.include ../circuits/clk_buf.sp
.include ../circuits/clk_div.sp
.include ../circuits/cs_sampler.sp
.include ../circuits/strongarm.sp
.include ../circuits/rs_latch.sp
.include ../circuits/dfe_mux.sp
.include ../circuits/rx_retime.sp
.include ../circuits/rx_slice.sp
.include ../circuits/demux_flop.sp
.include chain_pattern.sp

* the data leaves the source 5 ps early to make up for the pad's 24 ohm and 200 fF
.param ui=62.5p edge=15p pad_lag=5p

* thresholds at ref_dac codes 78 and 49, vref near 0.7*vdd and h1 near 40 mV
* ref_dac's 536 devices would double the deck's cpu time, so a divider with its
* output resistance near code 64 (18.7 kohm at ss) and its 2.5 pF decoupling stands in
.param code_hi=78 code_lo=49 r_out=18.7k
.param share_hi={(114.3+code_hi)/254} share_lo={(114.3+code_lo)/254}

* source levels: the calibration run replaces the gain, offset, thresholds and first bit time
.param src_high={0.65*vdd} src_low={0.35*vdd}
.param pad_gain=0.6 pad_offset={0.4*vdd}
.param thr_hi={vdd*share_hi} thr_lo={vdd*share_lo}
.param t_first=1100p

vsupply vdd 0 {vdd}
vslice vdd_slice 0 {vdd}

rhi_top vdd vref_hi {r_out/share_hi*rfac}
rhi_bot vref_hi 0 {r_out/(1-share_hi)*rfac}
chi vref_hi 0 {2.5p*cfac}
rlo_top vdd vref_lo {r_out/share_lo*rfac}
rlo_bot vref_lo 0 {r_out/(1-share_lo)*rfac}
clo vref_lo 0 {2.5p*cfac}

* pad: the bench dram driver's 40 ohm, the slice's pad cells, termination on, driver released
rdata data_src pad 40
xesd pad vdd 0 pad_esd
xterm pad vdd vdd 0 rx_term
xdriver 0 0 pad vdd 0 pod_driver

* clocks through clk_buf, fed by a bench clock behind 100 ohm
vclock clock_src 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
rclock clock_src clock_in 100
xclock clock_in ck0 ck180 vdd 0 clk_buf

* rx_div and the first flops of demux_2to8 as the load and capture, reset released after the clocks start
vreset reset_src 0 pwl(0 0 700p 0 715p {vdd})
rreset reset_src div_rst_n 1k
xdiv ck180 ck0 div_rst_n c4i c4ib c4q c4qb c2 c2b vdd 0 clk_div

Xslice pad vref_hi vref_lo ck0 ck180 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ d_even d_odd vdd_slice 0 rx_slice

* demux_2to8 up to its first flops, as in circuits/demux_2to8.sp, with the later flops as capacitors
Neven_p1 even_mid d_even vdd vdd pmos_lvt l=20n nfin=1
Neven_n1 even_mid d_even 0 0 nmos_lvt l=20n nfin=1
Neven_p2 even_delayed even_mid vdd vdd pmos_lvt l=20n nfin=1
Neven_n2 even_delayed even_mid 0 0 nmos_lvt l=20n nfin=1
Nodd_p1 odd_mid d_odd vdd vdd pmos_lvt l=20n nfin=1
Nodd_n1 odd_mid d_odd 0 0 nmos_lvt l=20n nfin=1
Nodd_p2 odd_delayed odd_mid vdd vdd pmos_lvt l=20n nfin=1
Nodd_n2 odd_delayed odd_mid 0 0 nmos_lvt l=20n nfin=1
xeven0 even_delayed c4i even0 vdd 0 demux_flop
xeven1 even_delayed c4ib even1 vdd 0 demux_flop
xodd0 odd_delayed c4q odd0 vdd 0 demux_flop
xodd1 odd_delayed c4qb odd1 vdd 0 demux_flop

* each first flop drives two flops (about 0.2 fF of gate each) and its wire; c4ib also clocks
* the even0 retime flop, c2b four word flops, and c2 the word clock buffer (about 0.6 fF a flop clock)
cnext_even0 even0 0 {0.4f*cfac+2*wire*cfac}
cnext_even1 even1 0 {0.4f*cfac+2*wire*cfac}
cnext_odd0 odd0 0 {0.4f*cfac+2*wire*cfac}
cnext_odd1 odd1 0 {0.4f*cfac+2*wire*cfac}
cnext_c4ib c4ib 0 {0.6f*cfac+wire*cfac}
cnext_c2b c2b 0 {2.4f*cfac+wire*cfac}
cnext_c2 c2 0 {1.2f*cfac+wire*cfac}
cw_even_mid even_mid 0 {wire*cfac}
cw_even_delayed even_delayed 0 {wire*cfac}
cw_odd_mid odd_mid 0 {wire*cfac}
cw_odd_delayed odd_delayed 0 {wire*cfac}

* the first bit's time in ns, written beside the waveforms for scripts/chain.py
vmark_first first_mark 0 {t_first*1e9}

* the runs start from rest with the thresholds preset. rx_term's 1024-fin switch gate takes
* about 0.7 ns to fall from its 2-fin driver at ss, so the calibration waits for it
.ic v(vref_hi)={vdd*share_hi} v(vref_lo)={vdd*share_lo}

.control
set wr_singlescale
set wr_vecnames

* calibration: pad level against source level, thresholds and the clock's insertion delay
tran 2p 1000p uic
let half = v(vdd)[0]/2
meas tran pad_high avg v(pad) from=700p to=800p
meas tran pad_low avg v(pad) from=900p to=1000p
meas tran source_high avg v(data_src) from=700p to=800p
meas tran source_low avg v(data_src) from=900p to=1000p
meas tran threshold_hi avg v(vref_hi) from=700p to=1000p
meas tran threshold_lo avg v(vref_lo) from=700p to=1000p
meas tran clock_edge when v(ck0)=$&half rise=1 td=800p
let gain = (pad_high - pad_low)/(source_high - source_low)
let offset = pad_high - gain*source_high
let first = clock_edge + 250p
let stop = first + pattern_bits*62.5p + 500p
alterparam pad_gain = $&gain
alterparam pad_offset = $&offset
alterparam thr_hi = $&threshold_hi
alterparam thr_lo = $&threshold_lo
alterparam t_first = $&first

* bits at 20 mV past their thresholds, then the overdrive scan, downwards
reset
tran 2p $&stop uic
wrdata chain_wave.txt v(overdrive_mark) v(first_mark) v(ck0) v(ck180) v(pad) v(vref_hi) v(vref_lo)
+ v(xslice.mux_even) v(xslice.mux_odd) v(xslice.xretime_even.clk_d) v(xslice.xretime_odd.clk_d)
+ v(d_even) v(d_odd) v(c4i) v(c4ib) v(c4q) v(c4qb) v(even0) v(even1) v(odd0) v(odd1) i(vslice)
.endc
.end
