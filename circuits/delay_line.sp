.subckt delay_line in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 out vdd vss

* complement rail at the entry
Nsplit_p inb in vdd vdd pmos_lvt l=20n nfin=6 $ drives one rail stage, the cross-coupled pair aligns it
Nsplit_n inb in vss vss nmos_lvt l=20n nfin=4 $ drives one rail stage, the cross-coupled pair aligns it

* true and complement rails, 24 inverters each
Ntrue_p0 t0 in vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n0 t0 in vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p0 c0 inb vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n0 c0 inb vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p1 t1 t0 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n1 t1 t0 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p1 c1 c0 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n1 c1 c0 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p2 t2 t1 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n2 t2 t1 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p2 c2 c1 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n2 c2 c1 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p3 t3 t2 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n3 t3 t2 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p3 c3 c2 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n3 c3 c2 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p4 t4 t3 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n4 t4 t3 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p4 c4 c3 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n4 c4 c3 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p5 t5 t4 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n5 t5 t4 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p5 c5 c4 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n5 c5 c4 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p6 t6 t5 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n6 t6 t5 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p6 c6 c5 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n6 c6 c5 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p7 t7 t6 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n7 t7 t6 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p7 c7 c6 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n7 c7 c6 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p8 t8 t7 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n8 t8 t7 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p8 c8 c7 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n8 c8 c7 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p9 t9 t8 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n9 t9 t8 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p9 c9 c8 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n9 c9 c8 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p10 t10 t9 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n10 t10 t9 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p10 c10 c9 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n10 c10 c9 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p11 t11 t10 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n11 t11 t10 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p11 c11 c10 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n11 c11 c10 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p12 t12 t11 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n12 t12 t11 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p12 c12 c11 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n12 c12 c11 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p13 t13 t12 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n13 t13 t12 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p13 c13 c12 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n13 c13 c12 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p14 t14 t13 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n14 t14 t13 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p14 c14 c13 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n14 c14 c13 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p15 t15 t14 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n15 t15 t14 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p15 c15 c14 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n15 c15 c14 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p16 t16 t15 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n16 t16 t15 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p16 c16 c15 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n16 c16 c15 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p17 t17 t16 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n17 t17 t16 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p17 c17 c16 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n17 c17 c16 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p18 t18 t17 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n18 t18 t17 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p18 c18 c17 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n18 c18 c17 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p19 t19 t18 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n19 t19 t18 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p19 c19 c18 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n19 c19 c18 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p20 t20 t19 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n20 t20 t19 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p20 c20 c19 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n20 c20 c19 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p21 t21 t20 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n21 t21 t20 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p21 c21 c20 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n21 c21 c20 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p22 t22 t21 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n22 t22 t21 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p22 c22 c21 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n22 c22 c21 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ntrue_p23 out t22 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ntrue_n23 out t22 vss vss nmos_lvt l=20n nfin=5 $ rail inverter
Ncomp_p23 c23 c22 vdd vdd pmos_lvt l=20n nfin=7 $ p wider, the units slow the rising edges
Ncomp_n23 c23 c22 vss vss nmos_lvt l=20n nfin=5 $ rail inverter

* rails held complementary
Nhold_tp0 c0 t0 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn0 c0 t0 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp0 t0 c0 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn0 t0 c0 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp1 c1 t1 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn1 c1 t1 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp1 t1 c1 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn1 t1 c1 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp2 c2 t2 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn2 c2 t2 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp2 t2 c2 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn2 t2 c2 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp3 c3 t3 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn3 c3 t3 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp3 t3 c3 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn3 t3 c3 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp4 c4 t4 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn4 c4 t4 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp4 t4 c4 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn4 t4 c4 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp5 c5 t5 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn5 c5 t5 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp5 t5 c5 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn5 t5 c5 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp6 c6 t6 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn6 c6 t6 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp6 t6 c6 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn6 t6 c6 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp7 c7 t7 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn7 c7 t7 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp7 t7 c7 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn7 t7 c7 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp8 c8 t8 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn8 c8 t8 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp8 t8 c8 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn8 t8 c8 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp9 c9 t9 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn9 c9 t9 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp9 t9 c9 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn9 t9 c9 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp10 c10 t10 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn10 c10 t10 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp10 t10 c10 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn10 t10 c10 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp11 c11 t11 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn11 c11 t11 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp11 t11 c11 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn11 t11 c11 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp12 c12 t12 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn12 c12 t12 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp12 t12 c12 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn12 t12 c12 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp13 c13 t13 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn13 c13 t13 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp13 t13 c13 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn13 t13 c13 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp14 c14 t14 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn14 c14 t14 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp14 t14 c14 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn14 t14 c14 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp15 c15 t15 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn15 c15 t15 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp15 t15 c15 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn15 t15 c15 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp16 c16 t16 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn16 c16 t16 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp16 t16 c16 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn16 t16 c16 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp17 c17 t17 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn17 c17 t17 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp17 t17 c17 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn17 t17 c17 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp18 c18 t18 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn18 c18 t18 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp18 t18 c18 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn18 t18 c18 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp19 c19 t19 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn19 c19 t19 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp19 t19 c19 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn19 t19 c19 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp20 c20 t20 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn20 c20 t20 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp20 t20 c20 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn20 t20 c20 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp21 c21 t21 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn21 c21 t21 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp21 t21 c21 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn21 t21 c21 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp22 c22 t22 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn22 c22 t22 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp22 t22 c22 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn22 t22 c22 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_tp23 c23 out vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_tn23 c23 out vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter
Nhold_cp23 out c23 vdd vdd pmos_lvt l=20n nfin=3 $ weak, a third of the rail inverter
Nhold_cn23 out c23 vss vss nmos_lvt l=20n nfin=2 $ weak, a third of the rail inverter

* unit loads, code k adds one unit to each rail of stage k mod 22
* the nmos switch passes only the low part of the swing, so a unit slows the rising
* edge of its rail and the pair on both rails delays both clock edges alike. the
* units get smaller from round to round because a loaded stage gains more delay
* per femtofarad, which keeps the steps even at ss. the bleed gives each floating
* plate a dc path for the operating point

* codes 0 to 21, 2.0 fF units
Nsw0t t0 dly_therm_0 u0t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu0t u0t vss {2.0f*cfac}
Rb0t u0t vss {1meg*rfac}
Nsw0c c0 dly_therm_0 u0c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu0c u0c vss {2.0f*cfac}
Rb0c u0c vss {1meg*rfac}
Nsw1t t1 dly_therm_1 u1t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu1t u1t vss {2.0f*cfac}
Rb1t u1t vss {1meg*rfac}
Nsw1c c1 dly_therm_1 u1c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu1c u1c vss {2.0f*cfac}
Rb1c u1c vss {1meg*rfac}
Nsw2t t2 dly_therm_2 u2t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu2t u2t vss {2.0f*cfac}
Rb2t u2t vss {1meg*rfac}
Nsw2c c2 dly_therm_2 u2c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu2c u2c vss {2.0f*cfac}
Rb2c u2c vss {1meg*rfac}
Nsw3t t3 dly_therm_3 u3t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu3t u3t vss {2.0f*cfac}
Rb3t u3t vss {1meg*rfac}
Nsw3c c3 dly_therm_3 u3c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu3c u3c vss {2.0f*cfac}
Rb3c u3c vss {1meg*rfac}
Nsw4t t4 dly_therm_4 u4t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu4t u4t vss {2.0f*cfac}
Rb4t u4t vss {1meg*rfac}
Nsw4c c4 dly_therm_4 u4c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu4c u4c vss {2.0f*cfac}
Rb4c u4c vss {1meg*rfac}
Nsw5t t5 dly_therm_5 u5t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu5t u5t vss {2.0f*cfac}
Rb5t u5t vss {1meg*rfac}
Nsw5c c5 dly_therm_5 u5c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu5c u5c vss {2.0f*cfac}
Rb5c u5c vss {1meg*rfac}
Nsw6t t6 dly_therm_6 u6t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu6t u6t vss {2.0f*cfac}
Rb6t u6t vss {1meg*rfac}
Nsw6c c6 dly_therm_6 u6c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu6c u6c vss {2.0f*cfac}
Rb6c u6c vss {1meg*rfac}
Nsw7t t7 dly_therm_7 u7t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu7t u7t vss {2.0f*cfac}
Rb7t u7t vss {1meg*rfac}
Nsw7c c7 dly_therm_7 u7c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu7c u7c vss {2.0f*cfac}
Rb7c u7c vss {1meg*rfac}
Nsw8t t8 dly_therm_8 u8t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu8t u8t vss {2.0f*cfac}
Rb8t u8t vss {1meg*rfac}
Nsw8c c8 dly_therm_8 u8c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu8c u8c vss {2.0f*cfac}
Rb8c u8c vss {1meg*rfac}
Nsw9t t9 dly_therm_9 u9t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu9t u9t vss {2.0f*cfac}
Rb9t u9t vss {1meg*rfac}
Nsw9c c9 dly_therm_9 u9c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu9c u9c vss {2.0f*cfac}
Rb9c u9c vss {1meg*rfac}
Nsw10t t10 dly_therm_10 u10t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu10t u10t vss {2.0f*cfac}
Rb10t u10t vss {1meg*rfac}
Nsw10c c10 dly_therm_10 u10c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu10c u10c vss {2.0f*cfac}
Rb10c u10c vss {1meg*rfac}
Nsw11t t11 dly_therm_11 u11t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu11t u11t vss {2.0f*cfac}
Rb11t u11t vss {1meg*rfac}
Nsw11c c11 dly_therm_11 u11c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu11c u11c vss {2.0f*cfac}
Rb11c u11c vss {1meg*rfac}
Nsw12t t12 dly_therm_12 u12t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu12t u12t vss {2.0f*cfac}
Rb12t u12t vss {1meg*rfac}
Nsw12c c12 dly_therm_12 u12c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu12c u12c vss {2.0f*cfac}
Rb12c u12c vss {1meg*rfac}
Nsw13t t13 dly_therm_13 u13t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu13t u13t vss {2.0f*cfac}
Rb13t u13t vss {1meg*rfac}
Nsw13c c13 dly_therm_13 u13c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu13c u13c vss {2.0f*cfac}
Rb13c u13c vss {1meg*rfac}
Nsw14t t14 dly_therm_14 u14t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu14t u14t vss {2.0f*cfac}
Rb14t u14t vss {1meg*rfac}
Nsw14c c14 dly_therm_14 u14c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu14c u14c vss {2.0f*cfac}
Rb14c u14c vss {1meg*rfac}
Nsw15t t15 dly_therm_15 u15t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu15t u15t vss {2.0f*cfac}
Rb15t u15t vss {1meg*rfac}
Nsw15c c15 dly_therm_15 u15c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu15c u15c vss {2.0f*cfac}
Rb15c u15c vss {1meg*rfac}
Nsw16t t16 dly_therm_16 u16t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu16t u16t vss {2.0f*cfac}
Rb16t u16t vss {1meg*rfac}
Nsw16c c16 dly_therm_16 u16c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu16c u16c vss {2.0f*cfac}
Rb16c u16c vss {1meg*rfac}
Nsw17t t17 dly_therm_17 u17t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu17t u17t vss {2.0f*cfac}
Rb17t u17t vss {1meg*rfac}
Nsw17c c17 dly_therm_17 u17c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu17c u17c vss {2.0f*cfac}
Rb17c u17c vss {1meg*rfac}
Nsw18t t18 dly_therm_18 u18t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu18t u18t vss {2.0f*cfac}
Rb18t u18t vss {1meg*rfac}
Nsw18c c18 dly_therm_18 u18c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu18c u18c vss {2.0f*cfac}
Rb18c u18c vss {1meg*rfac}
Nsw19t t19 dly_therm_19 u19t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu19t u19t vss {2.0f*cfac}
Rb19t u19t vss {1meg*rfac}
Nsw19c c19 dly_therm_19 u19c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu19c u19c vss {2.0f*cfac}
Rb19c u19c vss {1meg*rfac}
Nsw20t t20 dly_therm_20 u20t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu20t u20t vss {2.0f*cfac}
Rb20t u20t vss {1meg*rfac}
Nsw20c c20 dly_therm_20 u20c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu20c u20c vss {2.0f*cfac}
Rb20c u20c vss {1meg*rfac}
Nsw21t t21 dly_therm_21 u21t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu21t u21t vss {2.0f*cfac}
Rb21t u21t vss {1meg*rfac}
Nsw21c c21 dly_therm_21 u21c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu21c u21c vss {2.0f*cfac}
Rb21c u21c vss {1meg*rfac}

* codes 22 to 43, 1.6 fF units
Nsw22t t0 dly_therm_22 u22t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu22t u22t vss {1.6f*cfac}
Rb22t u22t vss {1meg*rfac}
Nsw22c c0 dly_therm_22 u22c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu22c u22c vss {1.6f*cfac}
Rb22c u22c vss {1meg*rfac}
Nsw23t t1 dly_therm_23 u23t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu23t u23t vss {1.6f*cfac}
Rb23t u23t vss {1meg*rfac}
Nsw23c c1 dly_therm_23 u23c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu23c u23c vss {1.6f*cfac}
Rb23c u23c vss {1meg*rfac}
Nsw24t t2 dly_therm_24 u24t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu24t u24t vss {1.6f*cfac}
Rb24t u24t vss {1meg*rfac}
Nsw24c c2 dly_therm_24 u24c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu24c u24c vss {1.6f*cfac}
Rb24c u24c vss {1meg*rfac}
Nsw25t t3 dly_therm_25 u25t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu25t u25t vss {1.6f*cfac}
Rb25t u25t vss {1meg*rfac}
Nsw25c c3 dly_therm_25 u25c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu25c u25c vss {1.6f*cfac}
Rb25c u25c vss {1meg*rfac}
Nsw26t t4 dly_therm_26 u26t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu26t u26t vss {1.6f*cfac}
Rb26t u26t vss {1meg*rfac}
Nsw26c c4 dly_therm_26 u26c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu26c u26c vss {1.6f*cfac}
Rb26c u26c vss {1meg*rfac}
Nsw27t t5 dly_therm_27 u27t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu27t u27t vss {1.6f*cfac}
Rb27t u27t vss {1meg*rfac}
Nsw27c c5 dly_therm_27 u27c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu27c u27c vss {1.6f*cfac}
Rb27c u27c vss {1meg*rfac}
Nsw28t t6 dly_therm_28 u28t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu28t u28t vss {1.6f*cfac}
Rb28t u28t vss {1meg*rfac}
Nsw28c c6 dly_therm_28 u28c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu28c u28c vss {1.6f*cfac}
Rb28c u28c vss {1meg*rfac}
Nsw29t t7 dly_therm_29 u29t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu29t u29t vss {1.6f*cfac}
Rb29t u29t vss {1meg*rfac}
Nsw29c c7 dly_therm_29 u29c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu29c u29c vss {1.6f*cfac}
Rb29c u29c vss {1meg*rfac}
Nsw30t t8 dly_therm_30 u30t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu30t u30t vss {1.6f*cfac}
Rb30t u30t vss {1meg*rfac}
Nsw30c c8 dly_therm_30 u30c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu30c u30c vss {1.6f*cfac}
Rb30c u30c vss {1meg*rfac}
Nsw31t t9 dly_therm_31 u31t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu31t u31t vss {1.6f*cfac}
Rb31t u31t vss {1meg*rfac}
Nsw31c c9 dly_therm_31 u31c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu31c u31c vss {1.6f*cfac}
Rb31c u31c vss {1meg*rfac}
Nsw32t t10 dly_therm_32 u32t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu32t u32t vss {1.6f*cfac}
Rb32t u32t vss {1meg*rfac}
Nsw32c c10 dly_therm_32 u32c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu32c u32c vss {1.6f*cfac}
Rb32c u32c vss {1meg*rfac}
Nsw33t t11 dly_therm_33 u33t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu33t u33t vss {1.6f*cfac}
Rb33t u33t vss {1meg*rfac}
Nsw33c c11 dly_therm_33 u33c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu33c u33c vss {1.6f*cfac}
Rb33c u33c vss {1meg*rfac}
Nsw34t t12 dly_therm_34 u34t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu34t u34t vss {1.6f*cfac}
Rb34t u34t vss {1meg*rfac}
Nsw34c c12 dly_therm_34 u34c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu34c u34c vss {1.6f*cfac}
Rb34c u34c vss {1meg*rfac}
Nsw35t t13 dly_therm_35 u35t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu35t u35t vss {1.6f*cfac}
Rb35t u35t vss {1meg*rfac}
Nsw35c c13 dly_therm_35 u35c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu35c u35c vss {1.6f*cfac}
Rb35c u35c vss {1meg*rfac}
Nsw36t t14 dly_therm_36 u36t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu36t u36t vss {1.6f*cfac}
Rb36t u36t vss {1meg*rfac}
Nsw36c c14 dly_therm_36 u36c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu36c u36c vss {1.6f*cfac}
Rb36c u36c vss {1meg*rfac}
Nsw37t t15 dly_therm_37 u37t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu37t u37t vss {1.6f*cfac}
Rb37t u37t vss {1meg*rfac}
Nsw37c c15 dly_therm_37 u37c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu37c u37c vss {1.6f*cfac}
Rb37c u37c vss {1meg*rfac}
Nsw38t t16 dly_therm_38 u38t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu38t u38t vss {1.6f*cfac}
Rb38t u38t vss {1meg*rfac}
Nsw38c c16 dly_therm_38 u38c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu38c u38c vss {1.6f*cfac}
Rb38c u38c vss {1meg*rfac}
Nsw39t t17 dly_therm_39 u39t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu39t u39t vss {1.6f*cfac}
Rb39t u39t vss {1meg*rfac}
Nsw39c c17 dly_therm_39 u39c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu39c u39c vss {1.6f*cfac}
Rb39c u39c vss {1meg*rfac}
Nsw40t t18 dly_therm_40 u40t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu40t u40t vss {1.6f*cfac}
Rb40t u40t vss {1meg*rfac}
Nsw40c c18 dly_therm_40 u40c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu40c u40c vss {1.6f*cfac}
Rb40c u40c vss {1meg*rfac}
Nsw41t t19 dly_therm_41 u41t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu41t u41t vss {1.6f*cfac}
Rb41t u41t vss {1meg*rfac}
Nsw41c c19 dly_therm_41 u41c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu41c u41c vss {1.6f*cfac}
Rb41c u41c vss {1meg*rfac}
Nsw42t t20 dly_therm_42 u42t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu42t u42t vss {1.6f*cfac}
Rb42t u42t vss {1meg*rfac}
Nsw42c c20 dly_therm_42 u42c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu42c u42c vss {1.6f*cfac}
Rb42c u42c vss {1meg*rfac}
Nsw43t t21 dly_therm_43 u43t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu43t u43t vss {1.6f*cfac}
Rb43t u43t vss {1meg*rfac}
Nsw43c c21 dly_therm_43 u43c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu43c u43c vss {1.6f*cfac}
Rb43c u43c vss {1meg*rfac}

* codes 44 to 62, 1.2 fF units
Nsw44t t0 dly_therm_44 u44t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu44t u44t vss {1.2f*cfac}
Rb44t u44t vss {1meg*rfac}
Nsw44c c0 dly_therm_44 u44c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu44c u44c vss {1.2f*cfac}
Rb44c u44c vss {1meg*rfac}
Nsw45t t1 dly_therm_45 u45t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu45t u45t vss {1.2f*cfac}
Rb45t u45t vss {1meg*rfac}
Nsw45c c1 dly_therm_45 u45c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu45c u45c vss {1.2f*cfac}
Rb45c u45c vss {1meg*rfac}
Nsw46t t2 dly_therm_46 u46t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu46t u46t vss {1.2f*cfac}
Rb46t u46t vss {1meg*rfac}
Nsw46c c2 dly_therm_46 u46c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu46c u46c vss {1.2f*cfac}
Rb46c u46c vss {1meg*rfac}
Nsw47t t3 dly_therm_47 u47t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu47t u47t vss {1.2f*cfac}
Rb47t u47t vss {1meg*rfac}
Nsw47c c3 dly_therm_47 u47c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu47c u47c vss {1.2f*cfac}
Rb47c u47c vss {1meg*rfac}
Nsw48t t4 dly_therm_48 u48t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu48t u48t vss {1.2f*cfac}
Rb48t u48t vss {1meg*rfac}
Nsw48c c4 dly_therm_48 u48c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu48c u48c vss {1.2f*cfac}
Rb48c u48c vss {1meg*rfac}
Nsw49t t5 dly_therm_49 u49t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu49t u49t vss {1.2f*cfac}
Rb49t u49t vss {1meg*rfac}
Nsw49c c5 dly_therm_49 u49c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu49c u49c vss {1.2f*cfac}
Rb49c u49c vss {1meg*rfac}
Nsw50t t6 dly_therm_50 u50t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu50t u50t vss {1.2f*cfac}
Rb50t u50t vss {1meg*rfac}
Nsw50c c6 dly_therm_50 u50c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu50c u50c vss {1.2f*cfac}
Rb50c u50c vss {1meg*rfac}
Nsw51t t7 dly_therm_51 u51t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu51t u51t vss {1.2f*cfac}
Rb51t u51t vss {1meg*rfac}
Nsw51c c7 dly_therm_51 u51c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu51c u51c vss {1.2f*cfac}
Rb51c u51c vss {1meg*rfac}
Nsw52t t8 dly_therm_52 u52t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu52t u52t vss {1.2f*cfac}
Rb52t u52t vss {1meg*rfac}
Nsw52c c8 dly_therm_52 u52c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu52c u52c vss {1.2f*cfac}
Rb52c u52c vss {1meg*rfac}
Nsw53t t9 dly_therm_53 u53t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu53t u53t vss {1.2f*cfac}
Rb53t u53t vss {1meg*rfac}
Nsw53c c9 dly_therm_53 u53c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu53c u53c vss {1.2f*cfac}
Rb53c u53c vss {1meg*rfac}
Nsw54t t10 dly_therm_54 u54t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu54t u54t vss {1.2f*cfac}
Rb54t u54t vss {1meg*rfac}
Nsw54c c10 dly_therm_54 u54c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu54c u54c vss {1.2f*cfac}
Rb54c u54c vss {1meg*rfac}
Nsw55t t11 dly_therm_55 u55t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu55t u55t vss {1.2f*cfac}
Rb55t u55t vss {1meg*rfac}
Nsw55c c11 dly_therm_55 u55c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu55c u55c vss {1.2f*cfac}
Rb55c u55c vss {1meg*rfac}
Nsw56t t12 dly_therm_56 u56t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu56t u56t vss {1.2f*cfac}
Rb56t u56t vss {1meg*rfac}
Nsw56c c12 dly_therm_56 u56c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu56c u56c vss {1.2f*cfac}
Rb56c u56c vss {1meg*rfac}
Nsw57t t13 dly_therm_57 u57t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu57t u57t vss {1.2f*cfac}
Rb57t u57t vss {1meg*rfac}
Nsw57c c13 dly_therm_57 u57c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu57c u57c vss {1.2f*cfac}
Rb57c u57c vss {1meg*rfac}
Nsw58t t14 dly_therm_58 u58t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu58t u58t vss {1.2f*cfac}
Rb58t u58t vss {1meg*rfac}
Nsw58c c14 dly_therm_58 u58c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu58c u58c vss {1.2f*cfac}
Rb58c u58c vss {1meg*rfac}
Nsw59t t15 dly_therm_59 u59t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu59t u59t vss {1.2f*cfac}
Rb59t u59t vss {1meg*rfac}
Nsw59c c15 dly_therm_59 u59c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu59c u59c vss {1.2f*cfac}
Rb59c u59c vss {1meg*rfac}
Nsw60t t16 dly_therm_60 u60t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu60t u60t vss {1.2f*cfac}
Rb60t u60t vss {1meg*rfac}
Nsw60c c16 dly_therm_60 u60c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu60c u60c vss {1.2f*cfac}
Rb60c u60c vss {1meg*rfac}
Nsw61t t17 dly_therm_61 u61t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu61t u61t vss {1.2f*cfac}
Rb61t u61t vss {1meg*rfac}
Nsw61c c17 dly_therm_61 u61c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu61c u61c vss {1.2f*cfac}
Rb61c u61c vss {1meg*rfac}
Nsw62t t18 dly_therm_62 u62t vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu62t u62t vss {1.2f*cfac}
Rb62t u62t vss {1meg*rfac}
Nsw62c c18 dly_therm_62 u62c vss nmos_lvt l=20n nfin=2 $ 2 fins keep ron*cu under the edge time
Cu62c u62c vss {1.2f*cfac}
Rb62c u62c vss {1meg*rfac}

* complement rail end, matches the clk_buf input on out
Cend c23 vss {3f*cfac}

* wire loads
Cw_inb inb vss {wire*cfac}
Cw_t0 t0 vss {wire*cfac}
Cw_t1 t1 vss {wire*cfac}
Cw_t2 t2 vss {wire*cfac}
Cw_t3 t3 vss {wire*cfac}
Cw_t4 t4 vss {wire*cfac}
Cw_t5 t5 vss {wire*cfac}
Cw_t6 t6 vss {wire*cfac}
Cw_t7 t7 vss {wire*cfac}
Cw_t8 t8 vss {wire*cfac}
Cw_t9 t9 vss {wire*cfac}
Cw_t10 t10 vss {wire*cfac}
Cw_t11 t11 vss {wire*cfac}
Cw_t12 t12 vss {wire*cfac}
Cw_t13 t13 vss {wire*cfac}
Cw_t14 t14 vss {wire*cfac}
Cw_t15 t15 vss {wire*cfac}
Cw_t16 t16 vss {wire*cfac}
Cw_t17 t17 vss {wire*cfac}
Cw_t18 t18 vss {wire*cfac}
Cw_t19 t19 vss {wire*cfac}
Cw_t20 t20 vss {wire*cfac}
Cw_t21 t21 vss {wire*cfac}
Cw_t22 t22 vss {wire*cfac}
Cw_out out vss {wire*cfac}
Cw_c0 c0 vss {wire*cfac}
Cw_c1 c1 vss {wire*cfac}
Cw_c2 c2 vss {wire*cfac}
Cw_c3 c3 vss {wire*cfac}
Cw_c4 c4 vss {wire*cfac}
Cw_c5 c5 vss {wire*cfac}
Cw_c6 c6 vss {wire*cfac}
Cw_c7 c7 vss {wire*cfac}
Cw_c8 c8 vss {wire*cfac}
Cw_c9 c9 vss {wire*cfac}
Cw_c10 c10 vss {wire*cfac}
Cw_c11 c11 vss {wire*cfac}
Cw_c12 c12 vss {wire*cfac}
Cw_c13 c13 vss {wire*cfac}
Cw_c14 c14 vss {wire*cfac}
Cw_c15 c15 vss {wire*cfac}
Cw_c16 c16 vss {wire*cfac}
Cw_c17 c17 vss {wire*cfac}
Cw_c18 c18 vss {wire*cfac}
Cw_c19 c19 vss {wire*cfac}
Cw_c20 c20 vss {wire*cfac}
Cw_c21 c21 vss {wire*cfac}
Cw_c22 c22 vss {wire*cfac}
Cw_c23 c23 vss {wire*cfac}
Cw_u0t u0t vss {wire*cfac}
Cw_u0c u0c vss {wire*cfac}
Cw_u1t u1t vss {wire*cfac}
Cw_u1c u1c vss {wire*cfac}
Cw_u2t u2t vss {wire*cfac}
Cw_u2c u2c vss {wire*cfac}
Cw_u3t u3t vss {wire*cfac}
Cw_u3c u3c vss {wire*cfac}
Cw_u4t u4t vss {wire*cfac}
Cw_u4c u4c vss {wire*cfac}
Cw_u5t u5t vss {wire*cfac}
Cw_u5c u5c vss {wire*cfac}
Cw_u6t u6t vss {wire*cfac}
Cw_u6c u6c vss {wire*cfac}
Cw_u7t u7t vss {wire*cfac}
Cw_u7c u7c vss {wire*cfac}
Cw_u8t u8t vss {wire*cfac}
Cw_u8c u8c vss {wire*cfac}
Cw_u9t u9t vss {wire*cfac}
Cw_u9c u9c vss {wire*cfac}
Cw_u10t u10t vss {wire*cfac}
Cw_u10c u10c vss {wire*cfac}
Cw_u11t u11t vss {wire*cfac}
Cw_u11c u11c vss {wire*cfac}
Cw_u12t u12t vss {wire*cfac}
Cw_u12c u12c vss {wire*cfac}
Cw_u13t u13t vss {wire*cfac}
Cw_u13c u13c vss {wire*cfac}
Cw_u14t u14t vss {wire*cfac}
Cw_u14c u14c vss {wire*cfac}
Cw_u15t u15t vss {wire*cfac}
Cw_u15c u15c vss {wire*cfac}
Cw_u16t u16t vss {wire*cfac}
Cw_u16c u16c vss {wire*cfac}
Cw_u17t u17t vss {wire*cfac}
Cw_u17c u17c vss {wire*cfac}
Cw_u18t u18t vss {wire*cfac}
Cw_u18c u18c vss {wire*cfac}
Cw_u19t u19t vss {wire*cfac}
Cw_u19c u19c vss {wire*cfac}
Cw_u20t u20t vss {wire*cfac}
Cw_u20c u20c vss {wire*cfac}
Cw_u21t u21t vss {wire*cfac}
Cw_u21c u21c vss {wire*cfac}
Cw_u22t u22t vss {wire*cfac}
Cw_u22c u22c vss {wire*cfac}
Cw_u23t u23t vss {wire*cfac}
Cw_u23c u23c vss {wire*cfac}
Cw_u24t u24t vss {wire*cfac}
Cw_u24c u24c vss {wire*cfac}
Cw_u25t u25t vss {wire*cfac}
Cw_u25c u25c vss {wire*cfac}
Cw_u26t u26t vss {wire*cfac}
Cw_u26c u26c vss {wire*cfac}
Cw_u27t u27t vss {wire*cfac}
Cw_u27c u27c vss {wire*cfac}
Cw_u28t u28t vss {wire*cfac}
Cw_u28c u28c vss {wire*cfac}
Cw_u29t u29t vss {wire*cfac}
Cw_u29c u29c vss {wire*cfac}
Cw_u30t u30t vss {wire*cfac}
Cw_u30c u30c vss {wire*cfac}
Cw_u31t u31t vss {wire*cfac}
Cw_u31c u31c vss {wire*cfac}
Cw_u32t u32t vss {wire*cfac}
Cw_u32c u32c vss {wire*cfac}
Cw_u33t u33t vss {wire*cfac}
Cw_u33c u33c vss {wire*cfac}
Cw_u34t u34t vss {wire*cfac}
Cw_u34c u34c vss {wire*cfac}
Cw_u35t u35t vss {wire*cfac}
Cw_u35c u35c vss {wire*cfac}
Cw_u36t u36t vss {wire*cfac}
Cw_u36c u36c vss {wire*cfac}
Cw_u37t u37t vss {wire*cfac}
Cw_u37c u37c vss {wire*cfac}
Cw_u38t u38t vss {wire*cfac}
Cw_u38c u38c vss {wire*cfac}
Cw_u39t u39t vss {wire*cfac}
Cw_u39c u39c vss {wire*cfac}
Cw_u40t u40t vss {wire*cfac}
Cw_u40c u40c vss {wire*cfac}
Cw_u41t u41t vss {wire*cfac}
Cw_u41c u41c vss {wire*cfac}
Cw_u42t u42t vss {wire*cfac}
Cw_u42c u42c vss {wire*cfac}
Cw_u43t u43t vss {wire*cfac}
Cw_u43c u43c vss {wire*cfac}
Cw_u44t u44t vss {wire*cfac}
Cw_u44c u44c vss {wire*cfac}
Cw_u45t u45t vss {wire*cfac}
Cw_u45c u45c vss {wire*cfac}
Cw_u46t u46t vss {wire*cfac}
Cw_u46c u46c vss {wire*cfac}
Cw_u47t u47t vss {wire*cfac}
Cw_u47c u47c vss {wire*cfac}
Cw_u48t u48t vss {wire*cfac}
Cw_u48c u48c vss {wire*cfac}
Cw_u49t u49t vss {wire*cfac}
Cw_u49c u49c vss {wire*cfac}
Cw_u50t u50t vss {wire*cfac}
Cw_u50c u50c vss {wire*cfac}
Cw_u51t u51t vss {wire*cfac}
Cw_u51c u51c vss {wire*cfac}
Cw_u52t u52t vss {wire*cfac}
Cw_u52c u52c vss {wire*cfac}
Cw_u53t u53t vss {wire*cfac}
Cw_u53c u53c vss {wire*cfac}
Cw_u54t u54t vss {wire*cfac}
Cw_u54c u54c vss {wire*cfac}
Cw_u55t u55t vss {wire*cfac}
Cw_u55c u55c vss {wire*cfac}
Cw_u56t u56t vss {wire*cfac}
Cw_u56c u56c vss {wire*cfac}
Cw_u57t u57t vss {wire*cfac}
Cw_u57c u57c vss {wire*cfac}
Cw_u58t u58t vss {wire*cfac}
Cw_u58c u58c vss {wire*cfac}
Cw_u59t u59t vss {wire*cfac}
Cw_u59c u59c vss {wire*cfac}
Cw_u60t u60t vss {wire*cfac}
Cw_u60c u60c vss {wire*cfac}
Cw_u61t u61t vss {wire*cfac}
Cw_u61c u61c vss {wire*cfac}
Cw_u62t u62t vss {wire*cfac}
Cw_u62c u62c vss {wire*cfac}
.ends
