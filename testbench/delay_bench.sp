delay bench: forwarded clock through clk_rx, delay_line and clk_buf, code stepped with the clock running

.include ../circuits/clk_rx.sp
.include ../circuits/delay_line.sp
.include ../circuits/clk_buf.sp

* dvdd offsets every clock supply for the whole run
.param dvdd=0
.param dsupply=35m
.param vnom={vdd+dvdd}
.param vlow={vdd+dvdd-dsupply}
.param vhigh={vdd+dvdd+dsupply}

* code k enters at the start of window k+1, window w starts at start + w*hold, and after the
* code sweep the supply steps at window boundaries: code 63 at vlow and vhigh for two windows
* each, the codes back to 0 and code 0 at vnom, then code 0 at vlow and vhigh (scripts/delay.py
* reads this order). At code 63 the delay takes about 500 ps to settle after a step at ss. A window
* is five clock periods and starts at a falling input crossing, and an edge counts only when it is
* launched and reaches ck0 within its window, which the longest delay at ss leaves two of.
.param start=1130p hold=625p fall_gap=9p
.csparam start={start}
.csparam hold={hold}
Vclk vdd_clk 0 pwl(0 {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow} {start+66*hold-10p} {vlow}
+ {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom} {start+70*hold-10p} {vnom}
+ {start+70*hold+10p} {vlow} {start+71*hold-10p} {vlow} {start+71*hold+10p} {vhigh})

* ammeters, split to read each block's power
Vrx vdd_rx vdd_clk 0
Vdl vdd_dl vdd_clk 0
Vbf vdd_bf vdd_clk 0
Vtx vdd_tx vdd_clk 0

* bench clock, 0.2-0.8 V open circuit per side, 50 ohm sources
Vsrc_p src_p 0 pulse(0.2 0.8 50p 15p 15p 47.5p 125p)
Vsrc_n src_n 0 pulse(0.8 0.2 50p 15p 15p 47.5p 125p)
Rsrc_p src_p ch_p 50
Rsrc_n src_n ch_n 50

* channel stand-in and pad capacitance
Cch_p ch_p 0 200f
Cch_n ch_n 0 200f
Rch_p ch_p ck_p 50
Rch_n ch_n ck_n 50
Cpad_p ck_p 0 200f
Cpad_n ck_n 0 200f

* clock path, tx buffer on the undelayed clock as in dq_slice
Xrx ck_p ck_n rxo vdd_rx 0 clk_rx
Xdl rxo dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 dlo vdd_dl 0 delay_line
Xbf dlo ck0 ck180 vdd_bf 0 clk_buf
Xtx rxo tck tckb vdd_tx 0 clk_buf

* samplers, strongarm clocks, retiming and rx_div on ck0 and ck180; tx_div, serialiser and tx_mux on tck and tckb
Cck0 ck0 0 40f
Cck180 ck180 0 40f
Ctck tck 0 25f
Ctckb tckb 0 25f

* wire load on the nets between the blocks
Cw_rxo rxo 0 {wire*cfac}
Cw_dlo dlo 0 {wire*cfac}
Cw_ck0 ck0 0 {wire*cfac}
Cw_ck180 ck180 0 {wire*cfac}
Cw_tck tck 0 {wire*cfac}
Cw_tckb tckb 0 {wire*cfac}

* code levels follow the clock supply, 20 ps edges through 1 kohm. The codes fall one at a time from
* code 62, fall_gap apart, because a jump from 63 to 0 cuts the delay by a whole period and swallows
* a ck0 edge.
Vcode0 code0 0 pwl(0 0 {start+1*hold-10p} 0 {start+1*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+62*fall_gap-10p} {vnom} {start+68*hold+30p+62*fall_gap+10p} 0)
Rcode0 code0 dly_therm_0 1k
Vcode1 code1 0 pwl(0 0 {start+2*hold-10p} 0 {start+2*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+61*fall_gap-10p} {vnom} {start+68*hold+30p+61*fall_gap+10p} 0)
Rcode1 code1 dly_therm_1 1k
Vcode2 code2 0 pwl(0 0 {start+3*hold-10p} 0 {start+3*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+60*fall_gap-10p} {vnom} {start+68*hold+30p+60*fall_gap+10p} 0)
Rcode2 code2 dly_therm_2 1k
Vcode3 code3 0 pwl(0 0 {start+4*hold-10p} 0 {start+4*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+59*fall_gap-10p} {vnom} {start+68*hold+30p+59*fall_gap+10p} 0)
Rcode3 code3 dly_therm_3 1k
Vcode4 code4 0 pwl(0 0 {start+5*hold-10p} 0 {start+5*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+58*fall_gap-10p} {vnom} {start+68*hold+30p+58*fall_gap+10p} 0)
Rcode4 code4 dly_therm_4 1k
Vcode5 code5 0 pwl(0 0 {start+6*hold-10p} 0 {start+6*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+57*fall_gap-10p} {vnom} {start+68*hold+30p+57*fall_gap+10p} 0)
Rcode5 code5 dly_therm_5 1k
Vcode6 code6 0 pwl(0 0 {start+7*hold-10p} 0 {start+7*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+56*fall_gap-10p} {vnom} {start+68*hold+30p+56*fall_gap+10p} 0)
Rcode6 code6 dly_therm_6 1k
Vcode7 code7 0 pwl(0 0 {start+8*hold-10p} 0 {start+8*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+55*fall_gap-10p} {vnom} {start+68*hold+30p+55*fall_gap+10p} 0)
Rcode7 code7 dly_therm_7 1k
Vcode8 code8 0 pwl(0 0 {start+9*hold-10p} 0 {start+9*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+54*fall_gap-10p} {vnom} {start+68*hold+30p+54*fall_gap+10p} 0)
Rcode8 code8 dly_therm_8 1k
Vcode9 code9 0 pwl(0 0 {start+10*hold-10p} 0 {start+10*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+53*fall_gap-10p} {vnom} {start+68*hold+30p+53*fall_gap+10p} 0)
Rcode9 code9 dly_therm_9 1k
Vcode10 code10 0 pwl(0 0 {start+11*hold-10p} 0 {start+11*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+52*fall_gap-10p} {vnom} {start+68*hold+30p+52*fall_gap+10p} 0)
Rcode10 code10 dly_therm_10 1k
Vcode11 code11 0 pwl(0 0 {start+12*hold-10p} 0 {start+12*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+51*fall_gap-10p} {vnom} {start+68*hold+30p+51*fall_gap+10p} 0)
Rcode11 code11 dly_therm_11 1k
Vcode12 code12 0 pwl(0 0 {start+13*hold-10p} 0 {start+13*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+50*fall_gap-10p} {vnom} {start+68*hold+30p+50*fall_gap+10p} 0)
Rcode12 code12 dly_therm_12 1k
Vcode13 code13 0 pwl(0 0 {start+14*hold-10p} 0 {start+14*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+49*fall_gap-10p} {vnom} {start+68*hold+30p+49*fall_gap+10p} 0)
Rcode13 code13 dly_therm_13 1k
Vcode14 code14 0 pwl(0 0 {start+15*hold-10p} 0 {start+15*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+48*fall_gap-10p} {vnom} {start+68*hold+30p+48*fall_gap+10p} 0)
Rcode14 code14 dly_therm_14 1k
Vcode15 code15 0 pwl(0 0 {start+16*hold-10p} 0 {start+16*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+47*fall_gap-10p} {vnom} {start+68*hold+30p+47*fall_gap+10p} 0)
Rcode15 code15 dly_therm_15 1k
Vcode16 code16 0 pwl(0 0 {start+17*hold-10p} 0 {start+17*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+46*fall_gap-10p} {vnom} {start+68*hold+30p+46*fall_gap+10p} 0)
Rcode16 code16 dly_therm_16 1k
Vcode17 code17 0 pwl(0 0 {start+18*hold-10p} 0 {start+18*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+45*fall_gap-10p} {vnom} {start+68*hold+30p+45*fall_gap+10p} 0)
Rcode17 code17 dly_therm_17 1k
Vcode18 code18 0 pwl(0 0 {start+19*hold-10p} 0 {start+19*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+44*fall_gap-10p} {vnom} {start+68*hold+30p+44*fall_gap+10p} 0)
Rcode18 code18 dly_therm_18 1k
Vcode19 code19 0 pwl(0 0 {start+20*hold-10p} 0 {start+20*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+43*fall_gap-10p} {vnom} {start+68*hold+30p+43*fall_gap+10p} 0)
Rcode19 code19 dly_therm_19 1k
Vcode20 code20 0 pwl(0 0 {start+21*hold-10p} 0 {start+21*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+42*fall_gap-10p} {vnom} {start+68*hold+30p+42*fall_gap+10p} 0)
Rcode20 code20 dly_therm_20 1k
Vcode21 code21 0 pwl(0 0 {start+22*hold-10p} 0 {start+22*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+41*fall_gap-10p} {vnom} {start+68*hold+30p+41*fall_gap+10p} 0)
Rcode21 code21 dly_therm_21 1k
Vcode22 code22 0 pwl(0 0 {start+23*hold-10p} 0 {start+23*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+40*fall_gap-10p} {vnom} {start+68*hold+30p+40*fall_gap+10p} 0)
Rcode22 code22 dly_therm_22 1k
Vcode23 code23 0 pwl(0 0 {start+24*hold-10p} 0 {start+24*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+39*fall_gap-10p} {vnom} {start+68*hold+30p+39*fall_gap+10p} 0)
Rcode23 code23 dly_therm_23 1k
Vcode24 code24 0 pwl(0 0 {start+25*hold-10p} 0 {start+25*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+38*fall_gap-10p} {vnom} {start+68*hold+30p+38*fall_gap+10p} 0)
Rcode24 code24 dly_therm_24 1k
Vcode25 code25 0 pwl(0 0 {start+26*hold-10p} 0 {start+26*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+37*fall_gap-10p} {vnom} {start+68*hold+30p+37*fall_gap+10p} 0)
Rcode25 code25 dly_therm_25 1k
Vcode26 code26 0 pwl(0 0 {start+27*hold-10p} 0 {start+27*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+36*fall_gap-10p} {vnom} {start+68*hold+30p+36*fall_gap+10p} 0)
Rcode26 code26 dly_therm_26 1k
Vcode27 code27 0 pwl(0 0 {start+28*hold-10p} 0 {start+28*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+35*fall_gap-10p} {vnom} {start+68*hold+30p+35*fall_gap+10p} 0)
Rcode27 code27 dly_therm_27 1k
Vcode28 code28 0 pwl(0 0 {start+29*hold-10p} 0 {start+29*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+34*fall_gap-10p} {vnom} {start+68*hold+30p+34*fall_gap+10p} 0)
Rcode28 code28 dly_therm_28 1k
Vcode29 code29 0 pwl(0 0 {start+30*hold-10p} 0 {start+30*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+33*fall_gap-10p} {vnom} {start+68*hold+30p+33*fall_gap+10p} 0)
Rcode29 code29 dly_therm_29 1k
Vcode30 code30 0 pwl(0 0 {start+31*hold-10p} 0 {start+31*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+32*fall_gap-10p} {vnom} {start+68*hold+30p+32*fall_gap+10p} 0)
Rcode30 code30 dly_therm_30 1k
Vcode31 code31 0 pwl(0 0 {start+32*hold-10p} 0 {start+32*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+31*fall_gap-10p} {vnom} {start+68*hold+30p+31*fall_gap+10p} 0)
Rcode31 code31 dly_therm_31 1k
Vcode32 code32 0 pwl(0 0 {start+33*hold-10p} 0 {start+33*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+30*fall_gap-10p} {vnom} {start+68*hold+30p+30*fall_gap+10p} 0)
Rcode32 code32 dly_therm_32 1k
Vcode33 code33 0 pwl(0 0 {start+34*hold-10p} 0 {start+34*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+29*fall_gap-10p} {vnom} {start+68*hold+30p+29*fall_gap+10p} 0)
Rcode33 code33 dly_therm_33 1k
Vcode34 code34 0 pwl(0 0 {start+35*hold-10p} 0 {start+35*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+28*fall_gap-10p} {vnom} {start+68*hold+30p+28*fall_gap+10p} 0)
Rcode34 code34 dly_therm_34 1k
Vcode35 code35 0 pwl(0 0 {start+36*hold-10p} 0 {start+36*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+27*fall_gap-10p} {vnom} {start+68*hold+30p+27*fall_gap+10p} 0)
Rcode35 code35 dly_therm_35 1k
Vcode36 code36 0 pwl(0 0 {start+37*hold-10p} 0 {start+37*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+26*fall_gap-10p} {vnom} {start+68*hold+30p+26*fall_gap+10p} 0)
Rcode36 code36 dly_therm_36 1k
Vcode37 code37 0 pwl(0 0 {start+38*hold-10p} 0 {start+38*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+25*fall_gap-10p} {vnom} {start+68*hold+30p+25*fall_gap+10p} 0)
Rcode37 code37 dly_therm_37 1k
Vcode38 code38 0 pwl(0 0 {start+39*hold-10p} 0 {start+39*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+24*fall_gap-10p} {vnom} {start+68*hold+30p+24*fall_gap+10p} 0)
Rcode38 code38 dly_therm_38 1k
Vcode39 code39 0 pwl(0 0 {start+40*hold-10p} 0 {start+40*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+23*fall_gap-10p} {vnom} {start+68*hold+30p+23*fall_gap+10p} 0)
Rcode39 code39 dly_therm_39 1k
Vcode40 code40 0 pwl(0 0 {start+41*hold-10p} 0 {start+41*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+22*fall_gap-10p} {vnom} {start+68*hold+30p+22*fall_gap+10p} 0)
Rcode40 code40 dly_therm_40 1k
Vcode41 code41 0 pwl(0 0 {start+42*hold-10p} 0 {start+42*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+21*fall_gap-10p} {vnom} {start+68*hold+30p+21*fall_gap+10p} 0)
Rcode41 code41 dly_therm_41 1k
Vcode42 code42 0 pwl(0 0 {start+43*hold-10p} 0 {start+43*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+20*fall_gap-10p} {vnom} {start+68*hold+30p+20*fall_gap+10p} 0)
Rcode42 code42 dly_therm_42 1k
Vcode43 code43 0 pwl(0 0 {start+44*hold-10p} 0 {start+44*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+19*fall_gap-10p} {vnom} {start+68*hold+30p+19*fall_gap+10p} 0)
Rcode43 code43 dly_therm_43 1k
Vcode44 code44 0 pwl(0 0 {start+45*hold-10p} 0 {start+45*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+18*fall_gap-10p} {vnom} {start+68*hold+30p+18*fall_gap+10p} 0)
Rcode44 code44 dly_therm_44 1k
Vcode45 code45 0 pwl(0 0 {start+46*hold-10p} 0 {start+46*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+17*fall_gap-10p} {vnom} {start+68*hold+30p+17*fall_gap+10p} 0)
Rcode45 code45 dly_therm_45 1k
Vcode46 code46 0 pwl(0 0 {start+47*hold-10p} 0 {start+47*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+16*fall_gap-10p} {vnom} {start+68*hold+30p+16*fall_gap+10p} 0)
Rcode46 code46 dly_therm_46 1k
Vcode47 code47 0 pwl(0 0 {start+48*hold-10p} 0 {start+48*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+15*fall_gap-10p} {vnom} {start+68*hold+30p+15*fall_gap+10p} 0)
Rcode47 code47 dly_therm_47 1k
Vcode48 code48 0 pwl(0 0 {start+49*hold-10p} 0 {start+49*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+14*fall_gap-10p} {vnom} {start+68*hold+30p+14*fall_gap+10p} 0)
Rcode48 code48 dly_therm_48 1k
Vcode49 code49 0 pwl(0 0 {start+50*hold-10p} 0 {start+50*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+13*fall_gap-10p} {vnom} {start+68*hold+30p+13*fall_gap+10p} 0)
Rcode49 code49 dly_therm_49 1k
Vcode50 code50 0 pwl(0 0 {start+51*hold-10p} 0 {start+51*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+12*fall_gap-10p} {vnom} {start+68*hold+30p+12*fall_gap+10p} 0)
Rcode50 code50 dly_therm_50 1k
Vcode51 code51 0 pwl(0 0 {start+52*hold-10p} 0 {start+52*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+11*fall_gap-10p} {vnom} {start+68*hold+30p+11*fall_gap+10p} 0)
Rcode51 code51 dly_therm_51 1k
Vcode52 code52 0 pwl(0 0 {start+53*hold-10p} 0 {start+53*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+10*fall_gap-10p} {vnom} {start+68*hold+30p+10*fall_gap+10p} 0)
Rcode52 code52 dly_therm_52 1k
Vcode53 code53 0 pwl(0 0 {start+54*hold-10p} 0 {start+54*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+9*fall_gap-10p} {vnom} {start+68*hold+30p+9*fall_gap+10p} 0)
Rcode53 code53 dly_therm_53 1k
Vcode54 code54 0 pwl(0 0 {start+55*hold-10p} 0 {start+55*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+8*fall_gap-10p} {vnom} {start+68*hold+30p+8*fall_gap+10p} 0)
Rcode54 code54 dly_therm_54 1k
Vcode55 code55 0 pwl(0 0 {start+56*hold-10p} 0 {start+56*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+7*fall_gap-10p} {vnom} {start+68*hold+30p+7*fall_gap+10p} 0)
Rcode55 code55 dly_therm_55 1k
Vcode56 code56 0 pwl(0 0 {start+57*hold-10p} 0 {start+57*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+6*fall_gap-10p} {vnom} {start+68*hold+30p+6*fall_gap+10p} 0)
Rcode56 code56 dly_therm_56 1k
Vcode57 code57 0 pwl(0 0 {start+58*hold-10p} 0 {start+58*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+5*fall_gap-10p} {vnom} {start+68*hold+30p+5*fall_gap+10p} 0)
Rcode57 code57 dly_therm_57 1k
Vcode58 code58 0 pwl(0 0 {start+59*hold-10p} 0 {start+59*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+4*fall_gap-10p} {vnom} {start+68*hold+30p+4*fall_gap+10p} 0)
Rcode58 code58 dly_therm_58 1k
Vcode59 code59 0 pwl(0 0 {start+60*hold-10p} 0 {start+60*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+3*fall_gap-10p} {vnom} {start+68*hold+30p+3*fall_gap+10p} 0)
Rcode59 code59 dly_therm_59 1k
Vcode60 code60 0 pwl(0 0 {start+61*hold-10p} 0 {start+61*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+2*fall_gap-10p} {vnom} {start+68*hold+30p+2*fall_gap+10p} 0)
Rcode60 code60 dly_therm_60 1k
Vcode61 code61 0 pwl(0 0 {start+62*hold-10p} 0 {start+62*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+1*fall_gap-10p} {vnom} {start+68*hold+30p+1*fall_gap+10p} 0)
Rcode61 code61 dly_therm_61 1k
Vcode62 code62 0 pwl(0 0 {start+63*hold-10p} 0 {start+63*hold+10p} {vnom} {start+64*hold-10p} {vnom} {start+64*hold+10p} {vlow}
+ {start+66*hold-10p} {vlow} {start+66*hold+10p} {vhigh} {start+68*hold-10p} {vhigh} {start+68*hold+10p} {vnom}
+ {start+68*hold+30p+0*fall_gap-10p} {vnom} {start+68*hold+30p+0*fall_gap+10p} 0)
Rcode62 code62 dly_therm_62 1k

.control
set wr_singlescale
set wr_vecnames
let stop = start + 72 * hold + 470p
* a 2 ps step limit takes about two thirds of the time of 1 ps, and moves the range by 0.9 ps and the largest
* step by 0.04 ps at ss
tran 0.5p $&stop 0 2p

let vin = v(ck_p) - v(ck_n)
wrdata delay_wave.txt vin v(ck0)

let vh = v(vdd_dl)[0] / 2
let code0_end = start + hold
let code63_start = start + 63 * hold
let code63_end = start + 64 * hold
let vrx = v(vdd_rx)[0]
let nok = 0

* duty error (high time minus half the period) of a clock after time td
let rx_rise = -1
let rx_fall = -1
let rx_next_rise = -1
let td = 1130p
meas tran rx_rise when v(rxo)=$&vh rise=1 td=$&td
meas tran rx_fall when v(rxo)=$&vh fall=1 td=$&rx_rise
meas tran rx_next_rise when v(rxo)=$&vh rise=1 td=$&rx_fall
if (rx_rise > td) & (rx_fall > rx_rise) & (rx_next_rise > rx_fall)
  let err = (rx_fall - rx_rise - (rx_next_rise - rx_rise) / 2) * 1e12
  echo "rx_duty_err_ps = $&err"
else
  echo "error: rx duty cycle not measured"
  let nok = nok + 1
end
let ck0_code0_rise = -1
let ck0_code0_fall = -1
let ck0_code0_next_rise = -1
let td = 1130p
meas tran ck0_code0_rise when v(ck0)=$&vh rise=1 td=$&td
meas tran ck0_code0_fall when v(ck0)=$&vh fall=1 td=$&ck0_code0_rise
meas tran ck0_code0_next_rise when v(ck0)=$&vh rise=1 td=$&ck0_code0_fall
if (ck0_code0_rise > td) & (ck0_code0_fall > ck0_code0_rise) & (ck0_code0_next_rise > ck0_code0_fall)
  let err = (ck0_code0_fall - ck0_code0_rise - (ck0_code0_next_rise - ck0_code0_rise) / 2) * 1e12
  echo "ck0_code0_duty_err_ps = $&err"
else
  echo "error: ck0_code0 duty cycle not measured"
  let nok = nok + 1
end
let ck0_code63_rise = -1
let ck0_code63_fall = -1
let ck0_code63_next_rise = -1
let td = start + 64 * hold - 250p
meas tran ck0_code63_rise when v(ck0)=$&vh rise=1 td=$&td
meas tran ck0_code63_fall when v(ck0)=$&vh fall=1 td=$&ck0_code63_rise
meas tran ck0_code63_next_rise when v(ck0)=$&vh rise=1 td=$&ck0_code63_fall
if (ck0_code63_rise > td) & (ck0_code63_fall > ck0_code63_rise) & (ck0_code63_next_rise > ck0_code63_fall)
  let err = (ck0_code63_fall - ck0_code63_rise - (ck0_code63_next_rise - ck0_code63_rise) / 2) * 1e12
  echo "ck0_code63_duty_err_ps = $&err"
else
  echo "error: ck0_code63 duty cycle not measured"
  let nok = nok + 1
end

* ck180 falling against ck0 rising at code 0
let skew_ck0_rise = -1
let skew_ck180_fall = -1
let td = 1130p
meas tran skew_ck0_rise when v(ck0)=$&vh rise=1 td=$&td
let td = skew_ck0_rise - 20p
meas tran skew_ck180_fall when v(ck180)=$&vh fall=1 td=$&td
if (skew_ck0_rise > 1130p) & (skew_ck180_fall > skew_ck0_rise - 20p) & (skew_ck180_fall < skew_ck0_rise + 20p)
  let skew = (skew_ck180_fall - skew_ck0_rise) * 1e12
  echo "ck180_skew_ps = $&skew"
else
  echo "error: ck0 and ck180 crossing not measured"
  let nok = nok + 1
end

* power over the code 0 and code 63 windows
let i_clk_rx_code0 = 1
meas tran i_clk_rx_code0 avg i(vrx) from=$&start to=$&code0_end
let i_delay_line_code0 = 1
meas tran i_delay_line_code0 avg i(vdl) from=$&start to=$&code0_end
let i_clk_buf_code0 = 1
meas tran i_clk_buf_code0 avg i(vbf) from=$&start to=$&code0_end
if (i_clk_rx_code0 < 0) & (i_delay_line_code0 < 0) & (i_clk_buf_code0 < 0)
  let pa = -i_clk_rx_code0 * vrx * 1e6
  let pb = -i_delay_line_code0 * vrx * 1e6
  let pc = -i_clk_buf_code0 * vrx * 1e6
  echo "clk_rx_power_uw_code0 = $&pa"
  echo "delay_line_power_uw_code0 = $&pb"
  echo "clk_buf_power_uw_code0 = $&pc"
else
  echo "error: power at code0 not measured"
  let nok = nok + 1
end
let i_clk_rx_code63 = 1
meas tran i_clk_rx_code63 avg i(vrx) from=$&code63_start to=$&code63_end
let i_delay_line_code63 = 1
meas tran i_delay_line_code63 avg i(vdl) from=$&code63_start to=$&code63_end
let i_clk_buf_code63 = 1
meas tran i_clk_buf_code63 avg i(vbf) from=$&code63_start to=$&code63_end
if (i_clk_rx_code63 < 0) & (i_delay_line_code63 < 0) & (i_clk_buf_code63 < 0)
  let pa = -i_clk_rx_code63 * vrx * 1e6
  let pb = -i_delay_line_code63 * vrx * 1e6
  let pc = -i_clk_buf_code63 * vrx * 1e6
  echo "clk_rx_power_uw_code63 = $&pa"
  echo "delay_line_power_uw_code63 = $&pb"
  echo "clk_buf_power_uw_code63 = $&pc"
else
  echo "error: power at code63 not measured"
  let nok = nok + 1
end

echo "bench_errors = $&nok"
.endc

.end
