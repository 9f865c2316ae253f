.subckt rx_term pad term_en vdd_term vss

* gate drive
Nen_p term_b term_en vdd_term vdd_term pmos_lvt l=20n nfin=2 $ 2 fins switch the 1024-fin gate in well under a ns
Nen_n term_b term_en vss vss nmos_lvt l=20n nfin=2 $ matches the pull-up, enable is static during a burst
Cw_term_b term_b vss {wire*cfac}

* pull-up leg
Nswitch leg term_b vdd_term vdd_term pmos_lvt l=20n nfin=1024 $ 7 ohm on, small enough that its ss rise stays inside the 15 % window
Rterm pad leg {52*rfac}
Cw_leg leg vss {wire*cfac}

.ends rx_term
