.subckt ser_latch d ck ckb q vdd vss

* input clocked inverter, on while ck is low
Nin_p in_p d vdd vdd pmos_lvt l=20n nfin=4 $ stacked pair, clock to q 11 ps at tt
Nin_pc store ck in_p vdd pmos_lvt l=20n nfin=4 $ stacked pair, clock to q 11 ps at tt
Nin_nc store ckb in_n vss nmos_lvt l=20n nfin=3 $ stacked pair, clock to q 11 ps at tt
Nin_n in_n d vss vss nmos_lvt l=20n nfin=3 $ stacked pair, clock to q 11 ps at tt
Cw_in_p in_p vss {wire*cfac}
Cw_in_n in_n vss {wire*cfac}
Cw_store store vss {wire*cfac}

* output inverter
Nout_p q store vdd vdd pmos_lvt l=20n nfin=6 $ tx_mux input and wire, 7 ps edge at tt
Nout_n q store vss vss nmos_lvt l=20n nfin=4 $ tx_mux input and wire, 7 ps edge at tt
Cw_q q vss {wire*cfac}

* keeper, on while ck is high
Nkp_p kp_p q vdd vdd pmos_lvt l=20n nfin=2 $ weak, only holds the store node
Nkp_pc store ckb kp_p vdd pmos_lvt l=20n nfin=2 $ weak, only holds the store node
Nkp_nc store ck kp_n vss nmos_lvt l=20n nfin=2 $ weak, only holds the store node
Nkp_n kp_n q vss vss nmos_lvt l=20n nfin=2 $ weak, only holds the store node
Cw_kp_p kp_p vss {wire*cfac}
Cw_kp_n kp_n vss {wire*cfac}

.ends
