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

* after the code sweep the supply steps at 750 ps window boundaries: code 63 at vlow and vhigh
* for two windows each, the codes back to 0 and code 0 at vnom, then code 0 at vlow and vhigh
* (scripts/delay.py reads this order). At code 63 the delay takes about 500 ps to settle after a step.
Vclk vdd_clk 0 pwl(0 {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 53620p {vnom} 53640p {vlow} 54370p {vlow} 54390p {vhigh})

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

* code k enters at 1130 ps + k*750 ps (6 clock periods), at a falling input crossing; 20 ps edges through 1 kohm
* code levels follow the clock supply. The codes fall one at a time from code 62 at 52150 ps, 10 ps apart,
* because a jump from 63 to 0 cuts the delay by a whole period and swallows a ck0 edge.
Vcode0 code0 0 pwl(0 0 1870p 0 1890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52770p {vnom} 52790p 0)
Rcode0 code0 dly_therm_0 1k
Vcode1 code1 0 pwl(0 0 2620p 0 2640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52760p {vnom} 52780p 0)
Rcode1 code1 dly_therm_1 1k
Vcode2 code2 0 pwl(0 0 3370p 0 3390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52750p {vnom} 52770p 0)
Rcode2 code2 dly_therm_2 1k
Vcode3 code3 0 pwl(0 0 4120p 0 4140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52740p {vnom} 52760p 0)
Rcode3 code3 dly_therm_3 1k
Vcode4 code4 0 pwl(0 0 4870p 0 4890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52730p {vnom} 52750p 0)
Rcode4 code4 dly_therm_4 1k
Vcode5 code5 0 pwl(0 0 5620p 0 5640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52720p {vnom} 52740p 0)
Rcode5 code5 dly_therm_5 1k
Vcode6 code6 0 pwl(0 0 6370p 0 6390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52710p {vnom} 52730p 0)
Rcode6 code6 dly_therm_6 1k
Vcode7 code7 0 pwl(0 0 7120p 0 7140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52700p {vnom} 52720p 0)
Rcode7 code7 dly_therm_7 1k
Vcode8 code8 0 pwl(0 0 7870p 0 7890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52690p {vnom} 52710p 0)
Rcode8 code8 dly_therm_8 1k
Vcode9 code9 0 pwl(0 0 8620p 0 8640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52680p {vnom} 52700p 0)
Rcode9 code9 dly_therm_9 1k
Vcode10 code10 0 pwl(0 0 9370p 0 9390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52670p {vnom} 52690p 0)
Rcode10 code10 dly_therm_10 1k
Vcode11 code11 0 pwl(0 0 10120p 0 10140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52660p {vnom} 52680p 0)
Rcode11 code11 dly_therm_11 1k
Vcode12 code12 0 pwl(0 0 10870p 0 10890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52650p {vnom} 52670p 0)
Rcode12 code12 dly_therm_12 1k
Vcode13 code13 0 pwl(0 0 11620p 0 11640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52640p {vnom} 52660p 0)
Rcode13 code13 dly_therm_13 1k
Vcode14 code14 0 pwl(0 0 12370p 0 12390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52630p {vnom} 52650p 0)
Rcode14 code14 dly_therm_14 1k
Vcode15 code15 0 pwl(0 0 13120p 0 13140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52620p {vnom} 52640p 0)
Rcode15 code15 dly_therm_15 1k
Vcode16 code16 0 pwl(0 0 13870p 0 13890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52610p {vnom} 52630p 0)
Rcode16 code16 dly_therm_16 1k
Vcode17 code17 0 pwl(0 0 14620p 0 14640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52600p {vnom} 52620p 0)
Rcode17 code17 dly_therm_17 1k
Vcode18 code18 0 pwl(0 0 15370p 0 15390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52590p {vnom} 52610p 0)
Rcode18 code18 dly_therm_18 1k
Vcode19 code19 0 pwl(0 0 16120p 0 16140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52580p {vnom} 52600p 0)
Rcode19 code19 dly_therm_19 1k
Vcode20 code20 0 pwl(0 0 16870p 0 16890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52570p {vnom} 52590p 0)
Rcode20 code20 dly_therm_20 1k
Vcode21 code21 0 pwl(0 0 17620p 0 17640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52560p {vnom} 52580p 0)
Rcode21 code21 dly_therm_21 1k
Vcode22 code22 0 pwl(0 0 18370p 0 18390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52550p {vnom} 52570p 0)
Rcode22 code22 dly_therm_22 1k
Vcode23 code23 0 pwl(0 0 19120p 0 19140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52540p {vnom} 52560p 0)
Rcode23 code23 dly_therm_23 1k
Vcode24 code24 0 pwl(0 0 19870p 0 19890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52530p {vnom} 52550p 0)
Rcode24 code24 dly_therm_24 1k
Vcode25 code25 0 pwl(0 0 20620p 0 20640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52520p {vnom} 52540p 0)
Rcode25 code25 dly_therm_25 1k
Vcode26 code26 0 pwl(0 0 21370p 0 21390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52510p {vnom} 52530p 0)
Rcode26 code26 dly_therm_26 1k
Vcode27 code27 0 pwl(0 0 22120p 0 22140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52500p {vnom} 52520p 0)
Rcode27 code27 dly_therm_27 1k
Vcode28 code28 0 pwl(0 0 22870p 0 22890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52490p {vnom} 52510p 0)
Rcode28 code28 dly_therm_28 1k
Vcode29 code29 0 pwl(0 0 23620p 0 23640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52480p {vnom} 52500p 0)
Rcode29 code29 dly_therm_29 1k
Vcode30 code30 0 pwl(0 0 24370p 0 24390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52470p {vnom} 52490p 0)
Rcode30 code30 dly_therm_30 1k
Vcode31 code31 0 pwl(0 0 25120p 0 25140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52460p {vnom} 52480p 0)
Rcode31 code31 dly_therm_31 1k
Vcode32 code32 0 pwl(0 0 25870p 0 25890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52450p {vnom} 52470p 0)
Rcode32 code32 dly_therm_32 1k
Vcode33 code33 0 pwl(0 0 26620p 0 26640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52440p {vnom} 52460p 0)
Rcode33 code33 dly_therm_33 1k
Vcode34 code34 0 pwl(0 0 27370p 0 27390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52430p {vnom} 52450p 0)
Rcode34 code34 dly_therm_34 1k
Vcode35 code35 0 pwl(0 0 28120p 0 28140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52420p {vnom} 52440p 0)
Rcode35 code35 dly_therm_35 1k
Vcode36 code36 0 pwl(0 0 28870p 0 28890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52410p {vnom} 52430p 0)
Rcode36 code36 dly_therm_36 1k
Vcode37 code37 0 pwl(0 0 29620p 0 29640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52400p {vnom} 52420p 0)
Rcode37 code37 dly_therm_37 1k
Vcode38 code38 0 pwl(0 0 30370p 0 30390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52390p {vnom} 52410p 0)
Rcode38 code38 dly_therm_38 1k
Vcode39 code39 0 pwl(0 0 31120p 0 31140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52380p {vnom} 52400p 0)
Rcode39 code39 dly_therm_39 1k
Vcode40 code40 0 pwl(0 0 31870p 0 31890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52370p {vnom} 52390p 0)
Rcode40 code40 dly_therm_40 1k
Vcode41 code41 0 pwl(0 0 32620p 0 32640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52360p {vnom} 52380p 0)
Rcode41 code41 dly_therm_41 1k
Vcode42 code42 0 pwl(0 0 33370p 0 33390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52350p {vnom} 52370p 0)
Rcode42 code42 dly_therm_42 1k
Vcode43 code43 0 pwl(0 0 34120p 0 34140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52340p {vnom} 52360p 0)
Rcode43 code43 dly_therm_43 1k
Vcode44 code44 0 pwl(0 0 34870p 0 34890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52330p {vnom} 52350p 0)
Rcode44 code44 dly_therm_44 1k
Vcode45 code45 0 pwl(0 0 35620p 0 35640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52320p {vnom} 52340p 0)
Rcode45 code45 dly_therm_45 1k
Vcode46 code46 0 pwl(0 0 36370p 0 36390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52310p {vnom} 52330p 0)
Rcode46 code46 dly_therm_46 1k
Vcode47 code47 0 pwl(0 0 37120p 0 37140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52300p {vnom} 52320p 0)
Rcode47 code47 dly_therm_47 1k
Vcode48 code48 0 pwl(0 0 37870p 0 37890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52290p {vnom} 52310p 0)
Rcode48 code48 dly_therm_48 1k
Vcode49 code49 0 pwl(0 0 38620p 0 38640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52280p {vnom} 52300p 0)
Rcode49 code49 dly_therm_49 1k
Vcode50 code50 0 pwl(0 0 39370p 0 39390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52270p {vnom} 52290p 0)
Rcode50 code50 dly_therm_50 1k
Vcode51 code51 0 pwl(0 0 40120p 0 40140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52260p {vnom} 52280p 0)
Rcode51 code51 dly_therm_51 1k
Vcode52 code52 0 pwl(0 0 40870p 0 40890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52250p {vnom} 52270p 0)
Rcode52 code52 dly_therm_52 1k
Vcode53 code53 0 pwl(0 0 41620p 0 41640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52240p {vnom} 52260p 0)
Rcode53 code53 dly_therm_53 1k
Vcode54 code54 0 pwl(0 0 42370p 0 42390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52230p {vnom} 52250p 0)
Rcode54 code54 dly_therm_54 1k
Vcode55 code55 0 pwl(0 0 43120p 0 43140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52220p {vnom} 52240p 0)
Rcode55 code55 dly_therm_55 1k
Vcode56 code56 0 pwl(0 0 43870p 0 43890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52210p {vnom} 52230p 0)
Rcode56 code56 dly_therm_56 1k
Vcode57 code57 0 pwl(0 0 44620p 0 44640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52200p {vnom} 52220p 0)
Rcode57 code57 dly_therm_57 1k
Vcode58 code58 0 pwl(0 0 45370p 0 45390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52190p {vnom} 52210p 0)
Rcode58 code58 dly_therm_58 1k
Vcode59 code59 0 pwl(0 0 46120p 0 46140p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52180p {vnom} 52200p 0)
Rcode59 code59 dly_therm_59 1k
Vcode60 code60 0 pwl(0 0 46870p 0 46890p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52170p {vnom} 52190p 0)
Rcode60 code60 dly_therm_60 1k
Vcode61 code61 0 pwl(0 0 47620p 0 47640p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52160p {vnom} 52180p 0)
Rcode61 code61 dly_therm_61 1k
Vcode62 code62 0 pwl(0 0 48370p 0 48390p {vnom} 49120p {vnom} 49140p {vlow} 50620p {vlow} 50640p {vhigh} 52120p {vhigh} 52140p {vnom} 52150p {vnom} 52170p 0)
Rcode62 code62 dly_therm_62 1k

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 55600p 0 1p

let vin = v(ck_p) - v(ck_n)
wrdata delay_wave.txt vin v(ck0)

let vh = v(vdd_dl)[0] / 2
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
let td = 48780p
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
meas tran i_clk_rx_code0 avg i(vrx) from=1130p to=1880p
let i_delay_line_code0 = 1
meas tran i_delay_line_code0 avg i(vdl) from=1130p to=1880p
let i_clk_buf_code0 = 1
meas tran i_clk_buf_code0 avg i(vbf) from=1130p to=1880p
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
meas tran i_clk_rx_code63 avg i(vrx) from=48380p to=49130p
let i_delay_line_code63 = 1
meas tran i_delay_line_code63 avg i(vdl) from=48380p to=49130p
let i_clk_buf_code63 = 1
meas tran i_clk_buf_code63 avg i(vbf) from=48380p to=49130p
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
