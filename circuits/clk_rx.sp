.subckt clk_rx ck_p ck_n out vdd vss

* termination, centre tap decoupled
Rterm_p ck_p ct {50*rfac}
Rterm_n ck_n ct {50*rfac}
Cct ct vss {2p*cfac}

* self-biased nmos pair
Nin_p x ck_p tail vss nmos_lvt l=20n nfin=20 $ input pair
Nin_n y ck_n tail vss nmos_lvt l=20n nfin=20 $ input pair
Nload_x x x vdd vdd pmos_lvt l=20n nfin=16 $ diode load
Nload_y y x vdd vdd pmos_lvt l=20n nfin=16 $ mirror load
Ntail tail x vss vss nmos_lvt l=20n nfin=40 $ tail

* restore to full swing
Nrst1_p z y vdd vdd pmos_lvt l=20n nfin=8 $ inv1 p
Nrst1_n z y vss vss nmos_lvt l=20n nfin=4 $ inv1 n
Nrst2_p out z vdd vdd pmos_lvt l=20n nfin=8 $ inv2 p
Nrst2_n out z vss vss nmos_lvt l=20n nfin=6 $ inv2 n

Cw_ct ct vss {wire*cfac}
Cw_x x vss {wire*cfac}
Cw_y y vss {wire*cfac}
Cw_tail tail vss {wire*cfac}
Cw_z z vss {wire*cfac}
Cw_out out vss {wire*cfac}
.ends
