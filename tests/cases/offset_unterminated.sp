* a cell that never ends
.subckt rs_latch set_b reset_b q q_b vdd vss
Nset_p q set_b vdd vdd pmos_lvt l=20n nfin=2
