.subckt delay_line_stage t_in c_in t_out c_out vdd vss

* rail inverters
Ntrue_p t_out t_in vdd vdd pmos_lvt l=20n nfin=7 $ p wider than n because the units slow the rising edges
Ntrue_n t_out t_in vss vss nmos_lvt l=20n nfin=5 $ the unit sizes below are set against this drive
Ncomp_p c_out c_in vdd vdd pmos_lvt l=20n nfin=7 $ same as ntrue_p
Ncomp_n c_out c_in vss vss nmos_lvt l=20n nfin=5 $ same as ntrue_n

* weak cross-coupled pair holds the rails complementary
Nhold_tp c_out t_out vdd vdd pmos_lvt l=20n nfin=3 $ a third of the rail inverter, so it aligns the crossings without fighting them
Nhold_tn c_out t_out vss vss nmos_lvt l=20n nfin=2 $ a third of the rail inverter
Nhold_cp t_out c_out vdd vdd pmos_lvt l=20n nfin=3 $ a third of the rail inverter
Nhold_cn t_out c_out vss vss nmos_lvt l=20n nfin=2 $ a third of the rail inverter

Cw_t t_out vss {wire*cfac}
Cw_c c_out vss {wire*cfac}
.ends

* one code: a switched capacitor on each rail of one stage
* the nmos switch passes the low part of the swing only, so a unit slows the rising edge of its rail, and the
* pair on both rails delays both clock edges alike. the bleed gives the floating plate a dc path for the
* operating point and is slow against the clock period
.subckt delay_line_unit t c sel vss cu=2f
Nsw_t t sel plate_t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Nsw_c c sel plate_c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu_t plate_t vss {cu*cfac}
Cu_c plate_c vss {cu*cfac}
Rb_t plate_t vss {1meg*rfac}
Rb_c plate_c vss {1meg*rfac}
Cw_t plate_t vss {wire*cfac}
Cw_c plate_c vss {wire*cfac}
.ends

.subckt delay_line in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 out vdd vss

* complement rail at the entry
Nsplit_p inb in vdd vdd pmos_lvt l=20n nfin=6 $ drives one rail stage, the cross-coupled pair aligns it
Nsplit_n inb in vss vss nmos_lvt l=20n nfin=4 $ drives one rail stage, the cross-coupled pair aligns it
Cw_inb inb vss {wire*cfac}

* 24 stages on true and complement rails, t23 is out

xstage0 in inb t0 c0 vdd vss delay_line_stage
xstage1 t0 c0 t1 c1 vdd vss delay_line_stage
xstage2 t1 c1 t2 c2 vdd vss delay_line_stage
xstage3 t2 c2 t3 c3 vdd vss delay_line_stage
xstage4 t3 c3 t4 c4 vdd vss delay_line_stage
xstage5 t4 c4 t5 c5 vdd vss delay_line_stage
xstage6 t5 c5 t6 c6 vdd vss delay_line_stage
xstage7 t6 c6 t7 c7 vdd vss delay_line_stage
xstage8 t7 c7 t8 c8 vdd vss delay_line_stage
xstage9 t8 c8 t9 c9 vdd vss delay_line_stage
xstage10 t9 c9 t10 c10 vdd vss delay_line_stage
xstage11 t10 c10 t11 c11 vdd vss delay_line_stage
xstage12 t11 c11 t12 c12 vdd vss delay_line_stage
xstage13 t12 c12 t13 c13 vdd vss delay_line_stage
xstage14 t13 c13 t14 c14 vdd vss delay_line_stage
xstage15 t14 c14 t15 c15 vdd vss delay_line_stage
xstage16 t15 c15 t16 c16 vdd vss delay_line_stage
xstage17 t16 c16 t17 c17 vdd vss delay_line_stage
xstage18 t17 c17 t18 c18 vdd vss delay_line_stage
xstage19 t18 c18 t19 c19 vdd vss delay_line_stage
xstage20 t19 c19 t20 c20 vdd vss delay_line_stage
xstage21 t20 c20 t21 c21 vdd vss delay_line_stage
xstage22 t21 c21 t22 c22 vdd vss delay_line_stage
xstage23 t22 c22 out c23 vdd vss delay_line_stage

* code k switches a unit on stage k mod 22. the units shrink from round to round because a loaded stage
* gains more delay per femtofarad, which keeps the steps within 4 ps at ss

xunit0 t0 c0 dly_therm_0 vss delay_line_unit cu=2.0f
xunit1 t1 c1 dly_therm_1 vss delay_line_unit cu=2.0f
xunit2 t2 c2 dly_therm_2 vss delay_line_unit cu=2.0f
xunit3 t3 c3 dly_therm_3 vss delay_line_unit cu=2.0f
xunit4 t4 c4 dly_therm_4 vss delay_line_unit cu=2.0f
xunit5 t5 c5 dly_therm_5 vss delay_line_unit cu=2.0f
xunit6 t6 c6 dly_therm_6 vss delay_line_unit cu=2.0f
xunit7 t7 c7 dly_therm_7 vss delay_line_unit cu=2.0f
xunit8 t8 c8 dly_therm_8 vss delay_line_unit cu=2.0f
xunit9 t9 c9 dly_therm_9 vss delay_line_unit cu=2.0f
xunit10 t10 c10 dly_therm_10 vss delay_line_unit cu=2.0f
xunit11 t11 c11 dly_therm_11 vss delay_line_unit cu=2.0f
xunit12 t12 c12 dly_therm_12 vss delay_line_unit cu=2.0f
xunit13 t13 c13 dly_therm_13 vss delay_line_unit cu=2.0f
xunit14 t14 c14 dly_therm_14 vss delay_line_unit cu=2.0f
xunit15 t15 c15 dly_therm_15 vss delay_line_unit cu=2.0f
xunit16 t16 c16 dly_therm_16 vss delay_line_unit cu=2.0f
xunit17 t17 c17 dly_therm_17 vss delay_line_unit cu=2.0f
xunit18 t18 c18 dly_therm_18 vss delay_line_unit cu=2.0f
xunit19 t19 c19 dly_therm_19 vss delay_line_unit cu=2.0f
xunit20 t20 c20 dly_therm_20 vss delay_line_unit cu=2.0f
xunit21 t21 c21 dly_therm_21 vss delay_line_unit cu=2.0f

xunit22 t0 c0 dly_therm_22 vss delay_line_unit cu=1.6f
xunit23 t1 c1 dly_therm_23 vss delay_line_unit cu=1.6f
xunit24 t2 c2 dly_therm_24 vss delay_line_unit cu=1.6f
xunit25 t3 c3 dly_therm_25 vss delay_line_unit cu=1.6f
xunit26 t4 c4 dly_therm_26 vss delay_line_unit cu=1.6f
xunit27 t5 c5 dly_therm_27 vss delay_line_unit cu=1.6f
xunit28 t6 c6 dly_therm_28 vss delay_line_unit cu=1.6f
xunit29 t7 c7 dly_therm_29 vss delay_line_unit cu=1.6f
xunit30 t8 c8 dly_therm_30 vss delay_line_unit cu=1.6f
xunit31 t9 c9 dly_therm_31 vss delay_line_unit cu=1.6f
xunit32 t10 c10 dly_therm_32 vss delay_line_unit cu=1.6f
xunit33 t11 c11 dly_therm_33 vss delay_line_unit cu=1.6f
xunit34 t12 c12 dly_therm_34 vss delay_line_unit cu=1.6f
xunit35 t13 c13 dly_therm_35 vss delay_line_unit cu=1.6f
xunit36 t14 c14 dly_therm_36 vss delay_line_unit cu=1.6f
xunit37 t15 c15 dly_therm_37 vss delay_line_unit cu=1.6f
xunit38 t16 c16 dly_therm_38 vss delay_line_unit cu=1.6f
xunit39 t17 c17 dly_therm_39 vss delay_line_unit cu=1.6f
xunit40 t18 c18 dly_therm_40 vss delay_line_unit cu=1.6f
xunit41 t19 c19 dly_therm_41 vss delay_line_unit cu=1.6f
xunit42 t20 c20 dly_therm_42 vss delay_line_unit cu=1.6f
xunit43 t21 c21 dly_therm_43 vss delay_line_unit cu=1.6f

xunit44 t0 c0 dly_therm_44 vss delay_line_unit cu=1.2f
xunit45 t1 c1 dly_therm_45 vss delay_line_unit cu=1.2f
xunit46 t2 c2 dly_therm_46 vss delay_line_unit cu=1.2f
xunit47 t3 c3 dly_therm_47 vss delay_line_unit cu=1.2f
xunit48 t4 c4 dly_therm_48 vss delay_line_unit cu=1.2f
xunit49 t5 c5 dly_therm_49 vss delay_line_unit cu=1.2f
xunit50 t6 c6 dly_therm_50 vss delay_line_unit cu=1.2f
xunit51 t7 c7 dly_therm_51 vss delay_line_unit cu=1.2f
xunit52 t8 c8 dly_therm_52 vss delay_line_unit cu=1.2f
xunit53 t9 c9 dly_therm_53 vss delay_line_unit cu=1.2f
xunit54 t10 c10 dly_therm_54 vss delay_line_unit cu=1.2f
xunit55 t11 c11 dly_therm_55 vss delay_line_unit cu=1.2f
xunit56 t12 c12 dly_therm_56 vss delay_line_unit cu=1.2f
xunit57 t13 c13 dly_therm_57 vss delay_line_unit cu=1.2f
xunit58 t14 c14 dly_therm_58 vss delay_line_unit cu=1.2f
xunit59 t15 c15 dly_therm_59 vss delay_line_unit cu=1.2f
xunit60 t16 c16 dly_therm_60 vss delay_line_unit cu=1.2f
xunit61 t17 c17 dly_therm_61 vss delay_line_unit cu=1.2f
xunit62 t18 c18 dly_therm_62 vss delay_line_unit cu=1.2f

* complement rail end, matches the clk_buf input on out
Cend c23 vss {3f*cfac}
.ends
