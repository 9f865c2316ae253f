.subckt demux_flop d ck q vdd vss

* input stage, follows d while ck is low
Npd px d vdd vdd pmos_lvt l=20n nfin=2 $ setup under 13 ps at ss
Npc x ck px vdd pmos_lvt l=20n nfin=2 $ setup under 13 ps at ss
Nnd x d vss vss nmos_lvt l=20n nfin=1 $ minimum, light load on d

* precharged stage
Npy y ck vdd vdd pmos_lvt l=20n nfin=1 $ precharge within half a 4 GHz period
Nnx y x ny vss nmos_lvt l=20n nfin=4 $ y falls before the output stage can glitch
Nnc ny ck vss vss nmos_lvt l=20n nfin=4 $ y falls before the output stage can glitch

* output stage and keeper
Npq qb y vdd vdd pmos_lvt l=20n nfin=4 $ overrides the keeper
Nnc2 qb ck nq vss nmos_lvt l=20n nfin=2 $ weaker than the stage before, so a held high qb barely dips
Nny nq y vss vss nmos_lvt l=20n nfin=2 $ weaker than the stage before, so a held high qb barely dips
Npo q qb vdd vdd pmos_lvt l=20n nfin=3 $ 2 fF plus wire within 35 ps at ss
Nno q qb vss vss nmos_lvt l=20n nfin=2 $ 2 fF plus wire within 35 ps at ss
Nkp kx q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds qb high while ck is low
Nkc qb ck kx vdd pmos_lvt l=20n nfin=1 $ cut off while ck is high, so the weak pull-down never fights it
Nkn qb q vss vss nmos_lvt l=20n nfin=1 $ keeper, holds qb low

* wire load
Cw_px px vss {wire*cfac}
Cw_x x vss {wire*cfac}
Cw_y y vss {wire*cfac}
Cw_ny ny vss {wire*cfac}
Cw_qb qb vss {wire*cfac}
Cw_nq nq vss {wire*cfac}
Cw_q q vss {wire*cfac}
Cw_kx kx vss {wire*cfac}
.ends
