* local supply for the line, 0.516 to 0.524 V over the corners at 0.55 mA and 3 to 6 mV lower at 1.1 mA
.subckt clk_reg vreg vdd vss

* reference
Rref vdd ref {36k*rfac} $ 7 to 11 uA into nref, fed from vdd so that ref does not wait for vreg at start-up
Nref ref ref vss vss nmos_lvt l=20n nfin=1 $ one fin at a high current density, so ref exceeds the pair's gate-source voltage and the tail keeps headroom
Cref ref vss {10f*cfac} $ kept small, so ref settles within about 1 ns of the supply ramp

* feedback divider, vreg at 4/3 of ref
Rfb_top vreg fb {14k*rfac} $ 56 k in all draws about 9 uA, small against the line's 0.5 mA
Rfb_bot fb vss {42k*rfac} $ three times rfb_top, so vreg sits at 4/3 of ref

* error amplifier, g rises with fb
Ntail tail ref vss vss nmos_lvt l=20n nfin=16 $ 76 to 114 uA, so g keeps up with vreg at start-up
Nin_fb m fb tail vss nmos_lvt l=20n nfin=16 $ as wide as the tail, so the tail keeps about 90 mV across it at ss
Nin_ref g ref tail vss nmos_lvt l=20n nfin=16 $ matched to nin_fb
Nld_m m m vdd vdd pmos_lvt l=20n nfin=8 $ mirror on vdd, so g and the pass gate follow a supply step
Nld_g g m vdd vdd pmos_lvt l=20n nfin=8 $ matched to nld_m

* pass device and decoupling
Npass vreg g vdd vdd pmos_lvt l=20n nfin=600 $ 1.1 mA at code 63 with about 130 mV across it at ss and the supply 35 mV low
Chf vreg vss {0.3p*cfac} $ takes the edge current of the line
Cdec vz vss {1p*cfac} $ sets the dominant pole with rz
Rz vreg vz {200*rfac} $ zero near the crossover of the loop, so vreg settles within two clock periods of a load step

* start-up, pulls the pass gate down while vreg is low
Nst_p s vreg vdd vdd pmos_lvt l=20n nfin=1 $ weak, off once vreg is up
Nst_n s vreg vss vss nmos_lvt l=20n nfin=1 $ weak
Nst g s vss vss nmos_lvt l=20n nfin=4 $ overrides the amplifier during start-up only

Cw_ref ref vss {wire*cfac}
Cw_fb fb vss {wire*cfac}
Cw_tail tail vss {wire*cfac}
Cw_m m vss {wire*cfac}
Cw_g g vss {wire*cfac}
Cw_s s vss {wire*cfac}
Cw_z vz vss {wire*cfac}
.ends

.subckt delay_line_stage t_in c_in t_out c_out vdd vss p=10 n=7 hp=4 hn=3

* rail inverters
Ntrue_p t_out t_in vdd vdd pmos_lvt l=20n nfin={p} $ 10 fins keep a stage with three units inside a half period at ss on vreg
Ntrue_n t_out t_in vss vss nmos_lvt l=20n nfin={n} $ 7 fins, rise and fall matched on vreg
Ncomp_p c_out c_in vdd vdd pmos_lvt l=20n nfin={p} $ same as ntrue_p
Ncomp_n c_out c_in vss vss nmos_lvt l=20n nfin={n} $ same as ntrue_n

* weak cross-coupled pair holds the rails complementary
Nhold_tp c_out t_out vdd vdd pmos_lvt l=20n nfin={hp} $ about 0.4 of the rail inverter, it aligns the crossings without fighting them
Nhold_tn c_out t_out vss vss nmos_lvt l=20n nfin={hn} $ with nhold_tp, rise and fall of the pair matched
Nhold_cp t_out c_out vdd vdd pmos_lvt l=20n nfin={hp} $ same as nhold_tp
Nhold_cn t_out c_out vss vss nmos_lvt l=20n nfin={hn} $ same as nhold_tn

Cw_t t_out vss {wire*cfac}
Cw_c c_out vss {wire*cfac}
.ends

* one code: a switched capacitor on each rail of one stage
* the switch gate sits at vdd, above the regulated swing, so the plate follows most of the swing. the bleed gives
* the floating plate a dc path for the operating point and is slow against the clock period
.subckt delay_line_unit t c sel vss cu=0.8f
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

Xreg vreg vdd vss clk_reg
Cw_vreg vreg vss {wire*cfac}

* complement rail at the entry, on vdd so that both rails of stage 0 get full-swing inputs and any error of the
* level change is common to both, which the cross-coupled pairs remove
Nsplit_p inb in vdd vdd pmos_lvt l=20n nfin=8 $ drives one rail stage, the cross-coupled pair aligns it
Nsplit_n inb in vss vss nmos_lvt l=20n nfin=6 $ drives one rail stage, the cross-coupled pair aligns it
Cw_inb inb vss {wire*cfac}

* 22 loaded stages on vreg

xstage0 in inb t0 c0 vreg vss delay_line_stage
xstage1 t0 c0 t1 c1 vreg vss delay_line_stage
xstage2 t1 c1 t2 c2 vreg vss delay_line_stage
xstage3 t2 c2 t3 c3 vreg vss delay_line_stage
xstage4 t3 c3 t4 c4 vreg vss delay_line_stage
xstage5 t4 c4 t5 c5 vreg vss delay_line_stage
xstage6 t5 c5 t6 c6 vreg vss delay_line_stage
xstage7 t6 c6 t7 c7 vreg vss delay_line_stage
xstage8 t7 c7 t8 c8 vreg vss delay_line_stage
xstage9 t8 c8 t9 c9 vreg vss delay_line_stage
xstage10 t9 c9 t10 c10 vreg vss delay_line_stage
xstage11 t10 c10 t11 c11 vreg vss delay_line_stage
xstage12 t11 c11 t12 c12 vreg vss delay_line_stage
xstage13 t12 c12 t13 c13 vreg vss delay_line_stage
xstage14 t13 c13 t14 c14 vreg vss delay_line_stage
xstage15 t14 c14 t15 c15 vreg vss delay_line_stage
xstage16 t15 c15 t16 c16 vreg vss delay_line_stage
xstage17 t16 c16 t17 c17 vreg vss delay_line_stage
xstage18 t17 c17 t18 c18 vreg vss delay_line_stage
xstage19 t18 c18 t19 c19 vreg vss delay_line_stage
xstage20 t19 c19 t20 c20 vreg vss delay_line_stage
xstage21 t20 c20 t21 c21 vreg vss delay_line_stage

* two stages on vdd restore the full swing for clk_buf. stage 23 is stronger on the pull-down, which takes out
* the 1.5 ps by which the level change lengthens the high phase of out
xstage22 t21 c21 t22 c22 vdd vss delay_line_stage
xstage23 t22 c22 out c23 vdd vss delay_line_stage p=9 n=8

* code k switches a unit on stage k mod 22. the units shrink from round to round because a loaded stage gains
* more delay per femtofarad. the first units of round one are smaller still because the early stages gave the
* largest steps at ss

xunit0 t0 c0 dly_therm_0 vss delay_line_unit cu=0.5f
xunit1 t1 c1 dly_therm_1 vss delay_line_unit cu=0.58f
xunit2 t2 c2 dly_therm_2 vss delay_line_unit cu=0.62f
xunit3 t3 c3 dly_therm_3 vss delay_line_unit cu=0.66f
xunit4 t4 c4 dly_therm_4 vss delay_line_unit cu=0.72f
xunit5 t5 c5 dly_therm_5 vss delay_line_unit cu=0.74f
xunit6 t6 c6 dly_therm_6 vss delay_line_unit cu=0.8f
xunit7 t7 c7 dly_therm_7 vss delay_line_unit cu=0.8f
xunit8 t8 c8 dly_therm_8 vss delay_line_unit cu=0.8f
xunit9 t9 c9 dly_therm_9 vss delay_line_unit cu=0.8f
xunit10 t10 c10 dly_therm_10 vss delay_line_unit cu=0.8f
xunit11 t11 c11 dly_therm_11 vss delay_line_unit cu=0.8f
xunit12 t12 c12 dly_therm_12 vss delay_line_unit cu=0.8f
xunit13 t13 c13 dly_therm_13 vss delay_line_unit cu=0.8f
xunit14 t14 c14 dly_therm_14 vss delay_line_unit cu=0.8f
xunit15 t15 c15 dly_therm_15 vss delay_line_unit cu=0.8f
xunit16 t16 c16 dly_therm_16 vss delay_line_unit cu=0.8f
xunit17 t17 c17 dly_therm_17 vss delay_line_unit cu=0.8f
xunit18 t18 c18 dly_therm_18 vss delay_line_unit cu=0.8f
xunit19 t19 c19 dly_therm_19 vss delay_line_unit cu=0.8f
xunit20 t20 c20 dly_therm_20 vss delay_line_unit cu=0.8f
xunit21 t21 c21 dly_therm_21 vss delay_line_unit cu=0.8f

xunit22 t0 c0 dly_therm_22 vss delay_line_unit cu=0.72f
xunit23 t1 c1 dly_therm_23 vss delay_line_unit cu=0.72f
xunit24 t2 c2 dly_therm_24 vss delay_line_unit cu=0.72f
xunit25 t3 c3 dly_therm_25 vss delay_line_unit cu=0.72f
xunit26 t4 c4 dly_therm_26 vss delay_line_unit cu=0.72f
xunit27 t5 c5 dly_therm_27 vss delay_line_unit cu=0.72f
xunit28 t6 c6 dly_therm_28 vss delay_line_unit cu=0.72f
xunit29 t7 c7 dly_therm_29 vss delay_line_unit cu=0.72f
xunit30 t8 c8 dly_therm_30 vss delay_line_unit cu=0.72f
xunit31 t9 c9 dly_therm_31 vss delay_line_unit cu=0.72f
xunit32 t10 c10 dly_therm_32 vss delay_line_unit cu=0.72f
xunit33 t11 c11 dly_therm_33 vss delay_line_unit cu=0.72f
xunit34 t12 c12 dly_therm_34 vss delay_line_unit cu=0.72f
xunit35 t13 c13 dly_therm_35 vss delay_line_unit cu=0.72f
xunit36 t14 c14 dly_therm_36 vss delay_line_unit cu=0.72f
xunit37 t15 c15 dly_therm_37 vss delay_line_unit cu=0.72f
xunit38 t16 c16 dly_therm_38 vss delay_line_unit cu=0.72f
xunit39 t17 c17 dly_therm_39 vss delay_line_unit cu=0.72f
xunit40 t18 c18 dly_therm_40 vss delay_line_unit cu=0.72f
xunit41 t19 c19 dly_therm_41 vss delay_line_unit cu=0.72f
xunit42 t20 c20 dly_therm_42 vss delay_line_unit cu=0.72f
xunit43 t21 c21 dly_therm_43 vss delay_line_unit cu=0.72f

xunit44 t0 c0 dly_therm_44 vss delay_line_unit cu=0.64f
xunit45 t1 c1 dly_therm_45 vss delay_line_unit cu=0.64f
xunit46 t2 c2 dly_therm_46 vss delay_line_unit cu=0.64f
xunit47 t3 c3 dly_therm_47 vss delay_line_unit cu=0.64f
xunit48 t4 c4 dly_therm_48 vss delay_line_unit cu=0.64f
xunit49 t5 c5 dly_therm_49 vss delay_line_unit cu=0.64f
xunit50 t6 c6 dly_therm_50 vss delay_line_unit cu=0.64f
xunit51 t7 c7 dly_therm_51 vss delay_line_unit cu=0.64f
xunit52 t8 c8 dly_therm_52 vss delay_line_unit cu=0.64f
xunit53 t9 c9 dly_therm_53 vss delay_line_unit cu=0.64f
xunit54 t10 c10 dly_therm_54 vss delay_line_unit cu=0.64f
xunit55 t11 c11 dly_therm_55 vss delay_line_unit cu=0.64f
xunit56 t12 c12 dly_therm_56 vss delay_line_unit cu=0.64f
xunit57 t13 c13 dly_therm_57 vss delay_line_unit cu=0.64f
xunit58 t14 c14 dly_therm_58 vss delay_line_unit cu=0.64f
xunit59 t15 c15 dly_therm_59 vss delay_line_unit cu=0.64f
xunit60 t16 c16 dly_therm_60 vss delay_line_unit cu=0.64f
xunit61 t17 c17 dly_therm_61 vss delay_line_unit cu=0.64f
xunit62 t18 c18 dly_therm_62 vss delay_line_unit cu=0.64f

* complement rail end, matches the clk_buf input on out
Cend c23 vss {3f*cfac}
.ends
