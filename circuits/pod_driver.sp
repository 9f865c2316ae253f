.subckt pod_driver din drv_en pad vdd vss

* enable and data inversion
Nen_p enb drv_en vdd vdd pmos_lvt l=20n nfin=2 $ static control, minimum size
Nen_n enb drv_en vss vss nmos_lvt l=20n nfin=2 $ static control, minimum size
Ndin_p dinb din vdd vdd pmos_lvt l=20n nfin=20 $ 100 fins of gating load, about 5 ps edges
Ndin_n dinb din vss vss nmos_lvt l=20n nfin=16 $ 100 fins of gating load, about 5 ps edges

* pull-up gating, high when din and drv_en
Npu_pa pu_x dinb vdd vdd pmos_lvt l=20n nfin=32 $ series pair doubled to match the nmos pull-down
Npu_pb pu_on enb pu_x vdd pmos_lvt l=20n nfin=32 $ series pair doubled to match the nmos pull-down
Npu_na pu_on dinb vss vss nmos_lvt l=20n nfin=20 $ a quarter of the final inverter input
Npu_nb pu_on enb vss vss nmos_lvt l=20n nfin=4 $ only releases the pad, not timing
Cw_pu_x pu_x vss {wire*cfac}
Cw_pu_on pu_on vss {wire*cfac}

* pull-down gating, low when dinb and drv_en
Npd_pa pd_off dinb vdd vdd pmos_lvt l=20n nfin=24 $ a quarter of the final inverter input
Npd_pb pd_off drv_en vdd vdd pmos_lvt l=20n nfin=4 $ only releases the pad, not timing
Npd_na pd_off dinb pd_x vss nmos_lvt l=20n nfin=28 $ series pair doubled
Npd_nb pd_x drv_en vss vss nmos_lvt l=20n nfin=28 $ series pair doubled
Cw_pd_x pd_x vss {wire*cfac}
Cw_pd_off pd_off vss {wire*cfac}

* final pre-driver inverters
Ngp_p gp pu_on vdd vdd pmos_lvt l=20n nfin=44 $ pull-up turns off as fast as the pull-down turns on
Ngp_n gp pu_on vss vss nmos_lvt l=20n nfin=48 $ pulls 620 fins of gate low, pad rises in 19 ps at tt
Ngn_p gn pd_off vdd vdd pmos_lvt l=20n nfin=44 $ charges 900 fins of gate, pad falls in 16 ps at tt
Ngn_n gn pd_off vss vss nmos_lvt l=20n nfin=36 $ pull-down turns off as fast as the pull-up turns on
Cw_gp gp vss {wire*cfac}
Cw_gn gn vss {wire*cfac}
Cw_enb enb vss {wire*cfac}
Cw_dinb dinb vss {wire*cfac}

* output legs
Npu_sw pu_mid gp vdd vdd pmos_lvt l=20n nfin=620 $ 12 ohm at tt, a fifth of the 60 ohm leg
Rpu pad pu_mid {48*rfac}
Npd_sw pd_mid gn vss vss nmos_lvt l=20n nfin=900 $ 6 ohm at tt, so rfac sets most of the 40 ohm leg
Rpd pad pd_mid {34*rfac}
Cw_pu_mid pu_mid vss {wire*cfac}
Cw_pd_mid pd_mid vss {wire*cfac}
Cw_pad pad vss {wire*cfac}

.ends
