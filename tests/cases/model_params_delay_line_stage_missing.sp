.subckt delay_line in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62
+ out vdd vss
Nrail_p0 t0 in vdd vdd pmos_lvt l=20n nfin=7
Nrail_n0 t0 in vss vss nmos_lvt l=20n nfin=5
Nrail_p1 t1 t0 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n1 t1 t0 vss vss nmos_lvt l=20n nfin=5
Nrail_p2 t2 t1 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n2 t2 t1 vss vss nmos_lvt l=20n nfin=5
Nrail_p3 x3 t2 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n3 x3 t2 vss vss nmos_lvt l=20n nfin=5
Nrail_p4 t4 x3 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n4 t4 x3 vss vss nmos_lvt l=20n nfin=5
Nrail_p5 t5 t4 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n5 t5 t4 vss vss nmos_lvt l=20n nfin=5
Nrail_p6 t6 t5 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n6 t6 t5 vss vss nmos_lvt l=20n nfin=5
Nrail_p7 t7 t6 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n7 t7 t6 vss vss nmos_lvt l=20n nfin=5
Nrail_p8 t8 t7 vdd vdd pmos_lvt l=20n nfin=7
Nrail_n8 t8 t7 vss vss nmos_lvt l=20n nfin=5
Nlast_p out t8 vdd vdd pmos_lvt l=20n nfin=7
Nlast_n out t8 vss vss nmos_lvt l=20n nfin=5
Nsw0t t0 dly_therm_0 u0t vss nmos_lvt l=20n nfin=2
Cu0t u0t vss 1f
Nsw1t t1 dly_therm_1 u1t vss nmos_lvt l=20n nfin=2
Cu1t u1t vss 1f
Nsw2t t2 dly_therm_2 u2t vss nmos_lvt l=20n nfin=2
Cu2t u2t vss 1f
Nsw3t t4 dly_therm_3 u3t vss nmos_lvt l=20n nfin=2
Cu3t u3t vss 1f
Nsw4t t5 dly_therm_4 u4t vss nmos_lvt l=20n nfin=2
Cu4t u4t vss 1f
Nsw5t t6 dly_therm_5 u5t vss nmos_lvt l=20n nfin=2
Cu5t u5t vss 1f
Nsw6t t7 dly_therm_6 u6t vss nmos_lvt l=20n nfin=2
Cu6t u6t vss 1f
Nsw7t t8 dly_therm_7 u7t vss nmos_lvt l=20n nfin=2
Cu7t u7t vss 1f
Nsw8t t0 dly_therm_8 u8t vss nmos_lvt l=20n nfin=2
Cu8t u8t vss 1f
Nsw9t t1 dly_therm_9 u9t vss nmos_lvt l=20n nfin=2
Cu9t u9t vss 1f
Nsw10t t2 dly_therm_10 u10t vss nmos_lvt l=20n nfin=2
Cu10t u10t vss 1f
Nsw11t t4 dly_therm_11 u11t vss nmos_lvt l=20n nfin=2
Cu11t u11t vss 1f
Nsw12t t5 dly_therm_12 u12t vss nmos_lvt l=20n nfin=2
Cu12t u12t vss 1f
Nsw13t t6 dly_therm_13 u13t vss nmos_lvt l=20n nfin=2
Cu13t u13t vss 1f
Nsw14t t7 dly_therm_14 u14t vss nmos_lvt l=20n nfin=2
Cu14t u14t vss 1f
Nsw15t t8 dly_therm_15 u15t vss nmos_lvt l=20n nfin=2
Cu15t u15t vss 1f
Nsw16t t0 dly_therm_16 u16t vss nmos_lvt l=20n nfin=2
Cu16t u16t vss 1f
Nsw17t t1 dly_therm_17 u17t vss nmos_lvt l=20n nfin=2
Cu17t u17t vss 1f
Nsw18t t2 dly_therm_18 u18t vss nmos_lvt l=20n nfin=2
Cu18t u18t vss 1f
Nsw19t t4 dly_therm_19 u19t vss nmos_lvt l=20n nfin=2
Cu19t u19t vss 1f
Nsw20t t5 dly_therm_20 u20t vss nmos_lvt l=20n nfin=2
Cu20t u20t vss 1f
Nsw21t t6 dly_therm_21 u21t vss nmos_lvt l=20n nfin=2
Cu21t u21t vss 1f
Nsw22t t7 dly_therm_22 u22t vss nmos_lvt l=20n nfin=2
Cu22t u22t vss 1f
Nsw23t t8 dly_therm_23 u23t vss nmos_lvt l=20n nfin=2
Cu23t u23t vss 1f
Nsw24t t0 dly_therm_24 u24t vss nmos_lvt l=20n nfin=2
Cu24t u24t vss 1f
Nsw25t t1 dly_therm_25 u25t vss nmos_lvt l=20n nfin=2
Cu25t u25t vss 1f
Nsw26t t2 dly_therm_26 u26t vss nmos_lvt l=20n nfin=2
Cu26t u26t vss 1f
Nsw27t t4 dly_therm_27 u27t vss nmos_lvt l=20n nfin=2
Cu27t u27t vss 1f
Nsw28t t5 dly_therm_28 u28t vss nmos_lvt l=20n nfin=2
Cu28t u28t vss 1f
Nsw29t t6 dly_therm_29 u29t vss nmos_lvt l=20n nfin=2
Cu29t u29t vss 1f
Nsw30t t7 dly_therm_30 u30t vss nmos_lvt l=20n nfin=2
Cu30t u30t vss 1f
Nsw31t t8 dly_therm_31 u31t vss nmos_lvt l=20n nfin=2
Cu31t u31t vss 1f
Nsw32t t0 dly_therm_32 u32t vss nmos_lvt l=20n nfin=2
Cu32t u32t vss 1f
Nsw33t t1 dly_therm_33 u33t vss nmos_lvt l=20n nfin=2
Cu33t u33t vss 1f
Nsw34t t2 dly_therm_34 u34t vss nmos_lvt l=20n nfin=2
Cu34t u34t vss 1f
Nsw35t t4 dly_therm_35 u35t vss nmos_lvt l=20n nfin=2
Cu35t u35t vss 1f
Nsw36t t5 dly_therm_36 u36t vss nmos_lvt l=20n nfin=2
Cu36t u36t vss 1f
Nsw37t t6 dly_therm_37 u37t vss nmos_lvt l=20n nfin=2
Cu37t u37t vss 1f
Nsw38t t7 dly_therm_38 u38t vss nmos_lvt l=20n nfin=2
Cu38t u38t vss 1f
Nsw39t t8 dly_therm_39 u39t vss nmos_lvt l=20n nfin=2
Cu39t u39t vss 1f
Nsw40t t0 dly_therm_40 u40t vss nmos_lvt l=20n nfin=2
Cu40t u40t vss 1f
Nsw41t t1 dly_therm_41 u41t vss nmos_lvt l=20n nfin=2
Cu41t u41t vss 1f
Nsw42t t2 dly_therm_42 u42t vss nmos_lvt l=20n nfin=2
Cu42t u42t vss 1f
Nsw43t t4 dly_therm_43 u43t vss nmos_lvt l=20n nfin=2
Cu43t u43t vss 1f
Nsw44t t5 dly_therm_44 u44t vss nmos_lvt l=20n nfin=2
Cu44t u44t vss 1f
Nsw45t t6 dly_therm_45 u45t vss nmos_lvt l=20n nfin=2
Cu45t u45t vss 1f
Nsw46t t7 dly_therm_46 u46t vss nmos_lvt l=20n nfin=2
Cu46t u46t vss 1f
Nsw47t t8 dly_therm_47 u47t vss nmos_lvt l=20n nfin=2
Cu47t u47t vss 1f
Nsw48t t0 dly_therm_48 u48t vss nmos_lvt l=20n nfin=2
Cu48t u48t vss 1f
Nsw49t t1 dly_therm_49 u49t vss nmos_lvt l=20n nfin=2
Cu49t u49t vss 1f
Nsw50t t2 dly_therm_50 u50t vss nmos_lvt l=20n nfin=2
Cu50t u50t vss 1f
Nsw51t t4 dly_therm_51 u51t vss nmos_lvt l=20n nfin=2
Cu51t u51t vss 1f
Nsw52t t5 dly_therm_52 u52t vss nmos_lvt l=20n nfin=2
Cu52t u52t vss 1f
Nsw53t t6 dly_therm_53 u53t vss nmos_lvt l=20n nfin=2
Cu53t u53t vss 1f
Nsw54t t7 dly_therm_54 u54t vss nmos_lvt l=20n nfin=2
Cu54t u54t vss 1f
Nsw55t t8 dly_therm_55 u55t vss nmos_lvt l=20n nfin=2
Cu55t u55t vss 1f
Nsw56t t0 dly_therm_56 u56t vss nmos_lvt l=20n nfin=2
Cu56t u56t vss 1f
Nsw57t t1 dly_therm_57 u57t vss nmos_lvt l=20n nfin=2
Cu57t u57t vss 1f
Nsw58t t2 dly_therm_58 u58t vss nmos_lvt l=20n nfin=2
Cu58t u58t vss 1f
Nsw59t t4 dly_therm_59 u59t vss nmos_lvt l=20n nfin=2
Cu59t u59t vss 1f
Nsw60t t5 dly_therm_60 u60t vss nmos_lvt l=20n nfin=2
Cu60t u60t vss 1f
Nsw61t t6 dly_therm_61 u61t vss nmos_lvt l=20n nfin=2
Cu61t u61t vss 1f
Nsw62t t7 dly_therm_62 u62t vss nmos_lvt l=20n nfin=2
Cu62t u62t vss 1f
.ends delay_line
