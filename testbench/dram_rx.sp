* a testbench part, so its resistor is not scaled by rfac
.subckt dram_rx pad en vdd vss
Nen_n en_b en vss vss nmos_lvt l=20n nfin=4
Nen_p en_b en vdd vdd pmos_lvt l=20n nfin=4

* 60 ohm with the pad at 0.7*vdd, mid-swing of the write: 45 ohm of resistor and about 15 ohm of switch
Nterm term en_b vdd vdd pmos_lvt l=20n nfin=490
r1 term pad 45
.ends
