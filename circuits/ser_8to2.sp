.subckt ser_8to2 tx_data_0 tx_data_1 tx_data_2 tx_data_3 tx_data_4 tx_data_5 tx_data_6 tx_data_7 c4i c4ib c4q c4qb c2 c2b tck tckb sa sb vdd vss

* word capture on c2 rising
Xword_0 tx_data_0 c2 word_0 vdd vss ser_flop
Xword_1 tx_data_1 c2 word_1 vdd vss ser_flop
Xword_2 tx_data_2 c2 word_2 vdd vss ser_flop
Xword_3 tx_data_3 c2 word_3 vdd vss ser_flop
Xword_4 tx_data_4 c2 word_4 vdd vss ser_flop
Xword_5 tx_data_5 c2 word_5 vdd vss ser_flop
Xword_6 tx_data_6 c2 word_6 vdd vss ser_flop
Xword_7 tx_data_7 c2 word_7 vdd vss ser_flop

* bits 5 to 7 are needed after the next c2 rising edge, so they are moved to c2 falling
Xlate_5 word_5 c2b late_5 vdd vss ser_flop
Xlate_6 word_6 c2b late_6 vdd vss ser_flop
Xlate_7 word_7 c2b late_7 vdd vss ser_flop

* select for the 2-6 and 1-5 muxes, c2 moved to c4i falling
* bit 1 is needed across a c2 edge and bit 6 right from one, so these muxes switch 125 ps later
Xc2_late c2 c4ib c2_late vdd vss ser_flop
Nc2_late_p c2_late_b c2_late vdd vdd pmos_lvt l=20n nfin=3 $ two mux selects, edges fall between bits
Nc2_late_n c2_late_b c2_late vss vss nmos_lvt l=20n nfin=2 $ two mux selects, edges fall between bits
Cw_c2_late_b c2_late_b vss {wire*cfac}

* 8:4 on c2 and the retimed c2, inverting
Nm04_ap m04_ap word_0 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm04_apc bits04_b c2b m04_ap vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm04_anc bits04_b c2 m04_an vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm04_an m04_an word_0 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm04_bp m04_bp word_4 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm04_bpc bits04_b c2 m04_bp vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm04_bnc bits04_b c2b m04_bn vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm04_bn m04_bn word_4 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Cw_m04_ap m04_ap vss {wire*cfac}
Cw_m04_an m04_an vss {wire*cfac}
Cw_m04_bp m04_bp vss {wire*cfac}
Cw_m04_bn m04_bn vss {wire*cfac}
Cw_bits04_b bits04_b vss {wire*cfac}

Nm26_ap m26_ap word_2 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm26_apc bits26_b c2_late_b m26_ap vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm26_anc bits26_b c2_late m26_an vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm26_an m26_an word_2 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm26_bp m26_bp late_6 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm26_bpc bits26_b c2_late m26_bp vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm26_bnc bits26_b c2_late_b m26_bn vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm26_bn m26_bn late_6 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Cw_m26_ap m26_ap vss {wire*cfac}
Cw_m26_an m26_an vss {wire*cfac}
Cw_m26_bp m26_bp vss {wire*cfac}
Cw_m26_bn m26_bn vss {wire*cfac}
Cw_bits26_b bits26_b vss {wire*cfac}

Nm15_ap m15_ap word_1 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm15_apc bits15_b c2_late_b m15_ap vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm15_anc bits15_b c2_late m15_an vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm15_an m15_an word_1 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm15_bp m15_bp late_5 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm15_bpc bits15_b c2_late m15_bp vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm15_bnc bits15_b c2_late_b m15_bn vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm15_bn m15_bn late_5 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Cw_m15_ap m15_ap vss {wire*cfac}
Cw_m15_an m15_an vss {wire*cfac}
Cw_m15_bp m15_bp vss {wire*cfac}
Cw_m15_bn m15_bn vss {wire*cfac}
Cw_bits15_b bits15_b vss {wire*cfac}

Nm37_ap m37_ap late_7 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm37_apc bits37_b c2b m37_ap vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm37_anc bits37_b c2 m37_an vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm37_an m37_an late_7 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm37_bp m37_bp word_3 vdd vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm37_bpc bits37_b c2 m37_bp vdd pmos_lvt l=20n nfin=3 $ minimum stack, 125 ps to settle
Nm37_bnc bits37_b c2b m37_bn vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Nm37_bn m37_bn word_3 vss vss nmos_lvt l=20n nfin=2 $ minimum stack, 125 ps to settle
Cw_m37_ap m37_ap vss {wire*cfac}
Cw_m37_an m37_an vss {wire*cfac}
Cw_m37_bp m37_bp vss {wire*cfac}
Cw_m37_bn m37_bn vss {wire*cfac}
Cw_bits37_b bits37_b vss {wire*cfac}

* 4:2 on c4i and c4q, inverting back
Nmeven_ap meven_ap bits26_b vdd vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmeven_apc even c4ib meven_ap vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmeven_anc even c4i meven_an vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmeven_an meven_an bits26_b vss vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmeven_bp meven_bp bits04_b vdd vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmeven_bpc even c4i meven_bp vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmeven_bnc even c4ib meven_bn vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmeven_bn meven_bn bits04_b vss vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Cw_meven_ap meven_ap vss {wire*cfac}
Cw_meven_an meven_an vss {wire*cfac}
Cw_meven_bp meven_bp vss {wire*cfac}
Cw_meven_bn meven_bn vss {wire*cfac}
Cw_even even vss {wire*cfac}

Nmodd_ap modd_ap bits37_b vdd vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmodd_apc odd c4qb modd_ap vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmodd_anc odd c4q modd_an vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmodd_an modd_an bits37_b vss vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmodd_bp modd_bp bits15_b vdd vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmodd_bpc odd c4q modd_bp vdd pmos_lvt l=20n nfin=4 $ stack drives the retiming latch, 60 ps to settle
Nmodd_bnc odd c4qb modd_bn vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Nmodd_bn modd_bn bits15_b vss vss nmos_lvt l=20n nfin=3 $ stack drives the retiming latch, 60 ps to settle
Cw_modd_ap modd_ap vss {wire*cfac}
Cw_modd_an modd_an vss {wire*cfac}
Cw_modd_bp modd_bp vss {wire*cfac}
Cw_modd_bn modd_bn vss {wire*cfac}
Cw_odd odd vss {wire*cfac}

* retiming latches, transparent while their stream is not selected by tx_mux
Xhold_a even tck tckb sa vdd vss ser_latch
Xhold_b odd tckb tck sb vdd vss ser_latch

.ends
