.subckt ser_flop d ck q vdd vss

* input stage, transparent while ck is low
Nin_p in_x d vdd vdd pmos_lvt l=20n nfin=3 $ series with the clock pmos, matches the single nmos
Nin_pc x ck in_x vdd pmos_lvt l=20n nfin=3 $ series with the data pmos
Nin_n x d vss vss nmos_lvt l=20n nfin=2 $ minimum, x only drives one gate
Cw_in_x in_x vss {wire*cfac}
Cw_x x vss {wire*cfac}

* precharged stage, evaluates on the rising edge
Npre y ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge has the whole low phase
Nev_x y x ev_x vss nmos_lvt l=20n nfin=3 $ fast discharge of y shortens the output glitch
Nev_c ev_x ck vss vss nmos_lvt l=20n nfin=3 $ fast discharge of y shortens the output glitch
Cw_y y vss {wire*cfac}
Cw_ev_x ev_x vss {wire*cfac}

* output stage and buffer
Nout_p qb y vdd vdd pmos_lvt l=20n nfin=3 $ one buffer gate of load
Nout_c qb ck out_x vss nmos_lvt l=20n nfin=3 $ series pair, matches the pmos
Nout_n out_x y vss vss nmos_lvt l=20n nfin=3 $ series pair, matches the pmos
Nbuf_p q qb vdd vdd pmos_lvt l=20n nfin=4 $ drives a mux input or a flop and its wire
Nbuf_n q qb vss vss nmos_lvt l=20n nfin=3 $ drives a mux input or a flop and its wire
Nkeep_p qb q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds qb while ck is low or stopped
Nkeep_n qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, holds qb while ck is low or stopped
Cw_qb qb vss {wire*cfac}
Cw_out_x out_x vss {wire*cfac}
Cw_q q vss {wire*cfac}

.ends
