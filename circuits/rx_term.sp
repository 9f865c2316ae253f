.subckt rx_term pad term_en vdd_term vss

* gate drive
Nen_p term_b term_en vdd_term vdd_term pmos_lvt l=20n nfin=2 $ 2 fins turn the 1024-fin gate over in under 0.7 ns at ss
Nen_n term_b term_en vss vss nmos_lvt l=20n nfin=2 $ same as the pull-up, term_en only moves between bursts
Cw_term_b term_b vss {wire*cfac}

* pull-up leg
Nswitch leg term_b vdd_term vdd_term pmos_lvt l=20n nfin=1024 $ 7 ohm on at tt, wide enough that its rise at ss keeps the leg inside 60 ohm +-15 %
Rterm pad leg {52*rfac}
Cw_leg leg vss {wire*cfac}

.ends rx_term
