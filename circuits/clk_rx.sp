.subckt clk_rx ck_p ck_n out vdd vss

* termination, centre tap decoupled
Rterm_p ck_p ct {50*rfac}
Rterm_n ck_n ct {50*rfac}
Cct ct vss {2p*cfac}

* nmos pair, tail biased from its own diode load
Nin_p x ck_p tail vss nmos_lvt l=20n nfin=20 $ gm for 18 ps through the receiver at tt
Nin_n y ck_n tail vss nmos_lvt l=20n nfin=20 $ matched to nin_p
Nload_x x x vdd vdd pmos_lvt l=20n nfin=16 $ diode sets the bias of mirror and tail
Nload_y y x vdd vdd pmos_lvt l=20n nfin=16 $ mirror, single-ended output in phase with ck_p
Ntail tail x vss vss nmos_lvt l=20n nfin=40 $ wide so it stays saturated with 0.15 V across it at ss

* restore to full swing
Nrst1_p z y vdd vdd pmos_lvt l=20n nfin=8 $ p twice n puts the threshold at the middle of y, duty error under 1 ps
Nrst1_n z y vss vss nmos_lvt l=20n nfin=4 $ half of nrst1_p
Nrst2_p out z vdd vdd pmos_lvt l=20n nfin=8 $ drives delay_line and the tx clk_buf, about 5 fF
Nrst2_n out z vss vss nmos_lvt l=20n nfin=6 $ rise and fall matched at tt

Cw_ct ct vss {wire*cfac}
Cw_x x vss {wire*cfac}
Cw_y y vss {wire*cfac}
Cw_tail tail vss {wire*cfac}
Cw_z z vss {wire*cfac}
Cw_out out vss {wire*cfac}
.ends
