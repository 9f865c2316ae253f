.subckt delay_line_stage a y vdd vss p=8 n=6
Np y a vdd vdd pmos_lvt l=20n nfin={p}
Nn y a vss vss nmos_lvt l=20n nfin={n}
.ends
.subckt delay_line_unit node sel vss cu=1f
Nsw plate sel vss vss nmos_lvt l=20n nfin=2
Cu node plate {cu*cfac}
.ends
.subckt delay_line in dly_therm_0 dly_therm_1 dly_therm_2 dly_therm_3 dly_therm_4 dly_therm_5 dly_therm_6 dly_therm_7 dly_therm_8 dly_therm_9 dly_therm_10 dly_therm_11 dly_therm_12 dly_therm_13 dly_therm_14 dly_therm_15 dly_therm_16 dly_therm_17 dly_therm_18 dly_therm_19 dly_therm_20 dly_therm_21 dly_therm_22 dly_therm_23 dly_therm_24 dly_therm_25 dly_therm_26 dly_therm_27 dly_therm_28 dly_therm_29 dly_therm_30 dly_therm_31 dly_therm_32 dly_therm_33 dly_therm_34 dly_therm_35 dly_therm_36 dly_therm_37 dly_therm_38 dly_therm_39 dly_therm_40 dly_therm_41 dly_therm_42 dly_therm_43 dly_therm_44 dly_therm_45 dly_therm_46 dly_therm_47 dly_therm_48 dly_therm_49 dly_therm_50 dly_therm_51 dly_therm_52 dly_therm_53 dly_therm_54 dly_therm_55 dly_therm_56 dly_therm_57 dly_therm_58 dly_therm_59 dly_therm_60 dly_therm_61 dly_therm_62 out vdd vss
xs0 in t0 vdd vss delay_line_stage p=8 n=6
xs1 t0 t1 vdd vss delay_line_stage p=8 n=6
xs2 t1 t2 vdd vss delay_line_stage p=8 n=6
xs3 t2 t3 vdd vss delay_line_stage p=8 n=6
xs4 t3 t4 vdd vss delay_line_stage p=8 n=6
xs5 t4 t5 vdd vss delay_line_stage p=8 n=6
xs6 t5 t6 vdd vss delay_line_stage p=8 n=6
xs7 t6 t7 vdd vss delay_line_stage p=8 n=6
xs8 t7 t8 vdd vss delay_line_stage p=8 n=6
xs9 t8 t9 vdd vss delay_line_stage p=8 n=6
xs10 t9 t10 vdd vss delay_line_stage p=8 n=6
xs11 t10 t11 vdd vss delay_line_stage p=8 n=6
xs12 t11 out vdd vss delay_line_stage p=16 n=12
xu0a t0 dly_therm_0 vss delay_line_unit cu=0.9f
xu0b t1 dly_therm_0 vss delay_line_unit cu=0.9f
xu1a t2 dly_therm_1 vss delay_line_unit cu=0.9f
xu1b t3 dly_therm_1 vss delay_line_unit cu=0.9f
xu2a t4 dly_therm_2 vss delay_line_unit cu=0.9f
xu2b t5 dly_therm_2 vss delay_line_unit cu=0.9f
xu3a t6 dly_therm_3 vss delay_line_unit cu=0.9f
xu3b t7 dly_therm_3 vss delay_line_unit cu=0.9f
xu4a t8 dly_therm_4 vss delay_line_unit cu=0.9f
xu4b t9 dly_therm_4 vss delay_line_unit cu=0.9f
xu5a t0 dly_therm_5 vss delay_line_unit cu=0.9f
xu5b t1 dly_therm_5 vss delay_line_unit cu=0.9f
xu6a t2 dly_therm_6 vss delay_line_unit cu=0.9f
xu6b t3 dly_therm_6 vss delay_line_unit cu=0.9f
xu7a t4 dly_therm_7 vss delay_line_unit cu=0.9f
xu7b t5 dly_therm_7 vss delay_line_unit cu=0.9f
xu8a t6 dly_therm_8 vss delay_line_unit cu=0.9f
xu8b t7 dly_therm_8 vss delay_line_unit cu=0.9f
xu9a t8 dly_therm_9 vss delay_line_unit cu=0.9f
xu9b t9 dly_therm_9 vss delay_line_unit cu=0.9f
xu10a t0 dly_therm_10 vss delay_line_unit cu=0.9f
xu10b t1 dly_therm_10 vss delay_line_unit cu=0.9f
xu11a t2 dly_therm_11 vss delay_line_unit cu=0.9f
xu11b t3 dly_therm_11 vss delay_line_unit cu=0.9f
xu12a t4 dly_therm_12 vss delay_line_unit cu=0.9f
xu12b t5 dly_therm_12 vss delay_line_unit cu=0.9f
xu13a t6 dly_therm_13 vss delay_line_unit cu=0.9f
xu13b t7 dly_therm_13 vss delay_line_unit cu=0.9f
xu14a t8 dly_therm_14 vss delay_line_unit cu=0.9f
xu14b t9 dly_therm_14 vss delay_line_unit cu=0.9f
xu15a t0 dly_therm_15 vss delay_line_unit cu=0.9f
xu15b t1 dly_therm_15 vss delay_line_unit cu=0.9f
xu16a t2 dly_therm_16 vss delay_line_unit cu=0.9f
xu16b t3 dly_therm_16 vss delay_line_unit cu=0.9f
xu17a t4 dly_therm_17 vss delay_line_unit cu=0.9f
xu17b t5 dly_therm_17 vss delay_line_unit cu=0.9f
xu18a t6 dly_therm_18 vss delay_line_unit cu=0.9f
xu18b t7 dly_therm_18 vss delay_line_unit cu=0.9f
xu19a t8 dly_therm_19 vss delay_line_unit cu=0.9f
xu19b t9 dly_therm_19 vss delay_line_unit cu=0.9f
xu20a t0 dly_therm_20 vss delay_line_unit cu=0.9f
xu20b t1 dly_therm_20 vss delay_line_unit cu=0.9f
xu21a t2 dly_therm_21 vss delay_line_unit cu=0.9f
xu21b t3 dly_therm_21 vss delay_line_unit cu=0.9f
xu22a t4 dly_therm_22 vss delay_line_unit cu=0.9f
xu22b t5 dly_therm_22 vss delay_line_unit cu=0.9f
xu23a t6 dly_therm_23 vss delay_line_unit cu=0.9f
xu23b t7 dly_therm_23 vss delay_line_unit cu=0.9f
xu24a t8 dly_therm_24 vss delay_line_unit cu=0.9f
xu24b t9 dly_therm_24 vss delay_line_unit cu=0.9f
xu25a t0 dly_therm_25 vss delay_line_unit cu=0.9f
xu25b t1 dly_therm_25 vss delay_line_unit cu=0.9f
xu26a t2 dly_therm_26 vss delay_line_unit cu=0.9f
xu26b t3 dly_therm_26 vss delay_line_unit cu=0.9f
xu27a t4 dly_therm_27 vss delay_line_unit cu=0.9f
xu27b t5 dly_therm_27 vss delay_line_unit cu=0.9f
xu28a t6 dly_therm_28 vss delay_line_unit cu=0.9f
xu28b t7 dly_therm_28 vss delay_line_unit cu=0.9f
xu29a t8 dly_therm_29 vss delay_line_unit cu=0.9f
xu29b t9 dly_therm_29 vss delay_line_unit cu=0.9f
xu30a t0 dly_therm_30 vss delay_line_unit cu=0.9f
xu30b t1 dly_therm_30 vss delay_line_unit cu=0.9f
xu31a t2 dly_therm_31 vss delay_line_unit cu=0.9f
xu31b t3 dly_therm_31 vss delay_line_unit cu=0.9f
xu32a t4 dly_therm_32 vss delay_line_unit cu=0.9f
xu32b t5 dly_therm_32 vss delay_line_unit cu=0.9f
xu33a t6 dly_therm_33 vss delay_line_unit cu=0.9f
xu33b t7 dly_therm_33 vss delay_line_unit cu=0.9f
xu34a t8 dly_therm_34 vss delay_line_unit cu=0.9f
xu34b t9 dly_therm_34 vss delay_line_unit cu=0.9f
xu35a t0 dly_therm_35 vss delay_line_unit cu=0.9f
xu35b t1 dly_therm_35 vss delay_line_unit cu=0.9f
xu36a t2 dly_therm_36 vss delay_line_unit cu=0.9f
xu36b t3 dly_therm_36 vss delay_line_unit cu=0.9f
xu37a t4 dly_therm_37 vss delay_line_unit cu=0.9f
xu37b t5 dly_therm_37 vss delay_line_unit cu=0.9f
xu38a t6 dly_therm_38 vss delay_line_unit cu=0.9f
xu38b t7 dly_therm_38 vss delay_line_unit cu=0.9f
xu39a t8 dly_therm_39 vss delay_line_unit cu=0.9f
xu39b t9 dly_therm_39 vss delay_line_unit cu=0.9f
xu40a t0 dly_therm_40 vss delay_line_unit cu=0.9f
xu40b t1 dly_therm_40 vss delay_line_unit cu=0.9f
xu41a t2 dly_therm_41 vss delay_line_unit cu=0.9f
xu41b t3 dly_therm_41 vss delay_line_unit cu=0.9f
xu42a t4 dly_therm_42 vss delay_line_unit cu=0.9f
xu42b t5 dly_therm_42 vss delay_line_unit cu=0.9f
xu43a t6 dly_therm_43 vss delay_line_unit cu=0.9f
xu43b t7 dly_therm_43 vss delay_line_unit cu=0.9f
xu44a t8 dly_therm_44 vss delay_line_unit cu=0.9f
xu44b t9 dly_therm_44 vss delay_line_unit cu=0.9f
xu45a t0 dly_therm_45 vss delay_line_unit cu=0.9f
xu45b t1 dly_therm_45 vss delay_line_unit cu=0.9f
xu46a t2 dly_therm_46 vss delay_line_unit cu=0.9f
xu46b t3 dly_therm_46 vss delay_line_unit cu=0.9f
xu47a t4 dly_therm_47 vss delay_line_unit cu=0.9f
xu47b t5 dly_therm_47 vss delay_line_unit cu=0.9f
xu48a t6 dly_therm_48 vss delay_line_unit cu=0.9f
xu48b t7 dly_therm_48 vss delay_line_unit cu=0.9f
xu49a t8 dly_therm_49 vss delay_line_unit cu=0.9f
xu49b t9 dly_therm_49 vss delay_line_unit cu=0.9f
xu50a t0 dly_therm_50 vss delay_line_unit cu=0.9f
xu50b t1 dly_therm_50 vss delay_line_unit cu=0.9f
xu51a t2 dly_therm_51 vss delay_line_unit cu=0.9f
xu51b t3 dly_therm_51 vss delay_line_unit cu=0.9f
xu52a t4 dly_therm_52 vss delay_line_unit cu=0.9f
xu52b t5 dly_therm_52 vss delay_line_unit cu=0.9f
xu53a t6 dly_therm_53 vss delay_line_unit cu=0.9f
xu53b t7 dly_therm_53 vss delay_line_unit cu=0.9f
xu54a t8 dly_therm_54 vss delay_line_unit cu=0.9f
xu54b t9 dly_therm_54 vss delay_line_unit cu=0.9f
xu55a t0 dly_therm_55 vss delay_line_unit cu=0.9f
xu55b t1 dly_therm_55 vss delay_line_unit cu=0.9f
xu56a t2 dly_therm_56 vss delay_line_unit cu=0.9f
xu56b t3 dly_therm_56 vss delay_line_unit cu=0.9f
xu57a t4 dly_therm_57 vss delay_line_unit cu=0.9f
xu57b t5 dly_therm_57 vss delay_line_unit cu=0.9f
xu58a t6 dly_therm_58 vss delay_line_unit cu=0.9f
xu58b t7 dly_therm_58 vss delay_line_unit cu=0.9f
xu59a t8 dly_therm_59 vss delay_line_unit cu=0.9f
xu59b t9 dly_therm_59 vss delay_line_unit cu=0.9f
xu60a t0 dly_therm_60 vss delay_line_unit cu=0.9f
xu60b t1 dly_therm_60 vss delay_line_unit cu=0.9f
xu61a t2 dly_therm_61 vss delay_line_unit cu=0.9f
xu61b t3 dly_therm_61 vss delay_line_unit cu=0.9f
xu62a t4 dly_therm_62 vss delay_line_unit cu=0.9f
xu62b t5 dly_therm_62 vss delay_line_unit cu=0.9f
.ends
