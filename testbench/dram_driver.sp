* a testbench part, so its resistors are not scaled by rfac
.subckt dram_driver din oe pad vdd vss

* enable
Noe_n oe_b oe vss vss nmos_lvt l=20n nfin=2
Noe_p oe_b oe vdd vdd pmos_lvt l=20n nfin=2

* pull-up gate: nand of din and oe, then two inverters
* the last inverters are kept small so that the pad edge is about 16 ps, as from a DRAM
Nua_p up_a din vdd vdd pmos_lvt l=20n nfin=4
Nub_p up_a oe vdd vdd pmos_lvt l=20n nfin=4
Nua_n up_a din up_s vss nmos_lvt l=20n nfin=6
Nub_n up_s oe vss vss nmos_lvt l=20n nfin=6
Nuc_p up_b up_a vdd vdd pmos_lvt l=20n nfin=18
Nuc_n up_b up_a vss vss nmos_lvt l=20n nfin=14
Nud_p up_g up_b vdd vdd pmos_lvt l=20n nfin=28
Nud_n up_g up_b vss vss nmos_lvt l=20n nfin=24

* pull-down gate: nor of din and oe_b, then two inverters
Nda_p dn_s din vdd vdd pmos_lvt l=20n nfin=8
Ndb_p dn_a oe_b dn_s vdd pmos_lvt l=20n nfin=8
Nda_n dn_a din vss vss nmos_lvt l=20n nfin=3
Ndb_n dn_a oe_b vss vss nmos_lvt l=20n nfin=3
Ndc_p dn_b dn_a vdd vdd pmos_lvt l=20n nfin=14
Ndc_n dn_b dn_a vss vss nmos_lvt l=20n nfin=12
Ndd_p dn_g dn_b vdd vdd pmos_lvt l=20n nfin=24
Ndd_n dn_g dn_b vss vss nmos_lvt l=20n nfin=20

* output legs, each 40 ohm at vdd/2: 25 ohm of resistor and about 15 ohm of switch
Nup up_d up_g vdd vdd pmos_lvt l=20n nfin=540
rup up_d pad 25
Ndn dn_d dn_g vss vss nmos_lvt l=20n nfin=400
rdn dn_d pad 25
.ends
