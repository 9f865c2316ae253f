.subckt clk_buf in out outb vdd vss
Nip0 n0 in vdd vdd pmos_lvt l=20n nfin=32
Nin0 n0 in vss vss nmos_lvt l=20n nfin=24
Ntn n0 vdd a vss nmos_lvt l=20n nfin=16
Ntp n0 vss a vdd pmos_lvt l=20n nfin=18
Nop out a vdd vdd pmos_lvt l=20n nfin=120
Non out a vss vss nmos_lvt l=20n nfin=104
Nmp b n0 vdd vdd pmos_lvt l=20n nfin=32
Nmn b n0 vss vss nmos_lvt l=20n nfin=24
Nbp outb b vdd vdd pmos_lvt l=20n nfin=120
Nbn outb b vss vss nmos_lvt l=20n nfin=104
Nkp_a outb out vdd vdd pmos_lvt l=20n nfin=8
Nkn_a outb out vss vss nmos_lvt l=20n nfin=6
Nkp_b out outb vdd vdd pmos_lvt l=20n nfin=8
Nkn_b out outb vss vss nmos_lvt l=20n nfin=6
Cw_n0 n0 vss {wire*cfac}
Cw_a a vss {wire*cfac}
Cw_b b vss {wire*cfac}
Cw_out out vss {wire*cfac}
Cw_outb outb vss {wire*cfac}
.ends
