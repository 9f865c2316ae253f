.subckt rs_latch set_b reset_b q q_b vdd vss

* set_b and reset_b drive the foot of each stack so that both see a formed
* channel in either state. inputs at the top would let the held state load one
* strongarm output more than the other and bias its next decision.
Nset_p q set_b vdd vdd pmos_lvt l=20n nfin=2 $ rise matched to the two-stack fall
Nfb_p q q_b vdd vdd pmos_lvt l=20n nfin=2 $ rise matched to the two-stack fall
Nfb_n q q_b mid_q vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nset_n mid_q set_b vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nreset_p q_b reset_b vdd vdd pmos_lvt l=20n nfin=2 $ rise matched to the two-stack fall
Nfbb_p q_b q vdd vdd pmos_lvt l=20n nfin=2 $ rise matched to the two-stack fall
Nfbb_n q_b q mid_qb vss nmos_lvt l=20n nfin=2 $ two-stack pull-down
Nreset_n mid_qb reset_b vss vss nmos_lvt l=20n nfin=2 $ two-stack pull-down

Cw_mid_q mid_q vss {wire*cfac}
Cw_mid_qb mid_qb vss {wire*cfac}
Cw_q q vss {wire*cfac}
Cw_q_b q_b vss {wire*cfac}
.ends rs_latch
