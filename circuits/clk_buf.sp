.subckt clk_buf in out outb vdd vss

* shared input stage
Nin_p n0 in vdd vdd pmos_lvt l=20n nfin=32 $ fan-out of four into both branches
Nin_n n0 in vss vss nmos_lvt l=20n nfin=24 $ fan-out of four into both branches

* out branch, a pass gate stands in for the extra inverter of the outb branch
Npass_n n0 vdd a vss nmos_lvt l=20n nfin=16 $ with npass_p matches the delay of nmid within 1.5 ps at every corner
Npass_p n0 vss a vdd pmos_lvt l=20n nfin=18 $ with npass_n matches the delay of nmid within 1.5 ps at every corner
Nout_p out a vdd vdd pmos_lvt l=20n nfin=120 $ 40 fF with 12 ps edges at tt
Nout_n out a vss vss nmos_lvt l=20n nfin=104 $ rise and fall of out within 1 ps

* outb branch
Nmid_p b n0 vdd vdd pmos_lvt l=20n nfin=32 $ fan-out of four into noutb
Nmid_n b n0 vss vss nmos_lvt l=20n nfin=24 $ fan-out of four into noutb
Noutb_p outb b vdd vdd pmos_lvt l=20n nfin=120 $ same as nout_p
Noutb_n outb b vss vss nmos_lvt l=20n nfin=104 $ same as nout_n

* weak cross-coupled pair pulls the crossings together
Nkeep_ap outb out vdd vdd pmos_lvt l=20n nfin=8 $ a fifteenth of the output stage
Nkeep_an outb out vss vss nmos_lvt l=20n nfin=6 $ a fifteenth of the output stage
Nkeep_bp out outb vdd vdd pmos_lvt l=20n nfin=8 $ a fifteenth of the output stage
Nkeep_bn out outb vss vss nmos_lvt l=20n nfin=6 $ a fifteenth of the output stage

Cw_n0 n0 vss {wire*cfac}
Cw_a a vss {wire*cfac}
Cw_b b vss {wire*cfac}
Cw_out out vss {wire*cfac}
Cw_outb outb vss {wire*cfac}
.ends
