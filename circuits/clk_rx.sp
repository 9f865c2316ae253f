.subckt clk_rx ck_p ck_n out vdd vss

* termination, centre tap decoupled
Rterm_p ck_p ct {44*rfac} $ matches the clock channel's odd-mode impedance, so the start-up echo stays small
Rterm_n ck_n ct {44*rfac} $ matched to rterm_p
Cct ct vss {2p*cfac} $ holds the centre tap against the common-mode edge of the forwarded clock

* two mirror-loaded pairs with swapped inputs give y1 and y2 the same slow rising edge, so after the restoring
* inverters the duty error is common to a and b, and the cross-coupled pair averages it out

* pair 1, y1 in phase with ck_p
Nin1_p x1 ck_p tail1 vss nmos_lvt l=20n nfin=10 $ half of the input gate on each pin, so the channel sees the load of one 20-fin pair
Nin1_n y1 ck_n tail1 vss nmos_lvt l=20n nfin=10 $ matched to nin1_p
Nld1_x x1 x1 vdd vdd pmos_lvt l=20n nfin=8 $ diode sets the bias of mirror and tail
Nld1_y y1 x1 vdd vdd pmos_lvt l=20n nfin=8 $ mirror
Ntail1 tail1 x1 vss vss nmos_lvt l=20n nfin=20 $ twice nin1_p, the ratio of pair to tail kept from the single pair

* pair 2, the same with the inputs swapped, y2 in phase with ck_n
Nin2_n x2 ck_n tail2 vss nmos_lvt l=20n nfin=10 $ same as nin1_p
Nin2_p y2 ck_p tail2 vss nmos_lvt l=20n nfin=10 $ same as nin1_n
Nld2_x x2 x2 vdd vdd pmos_lvt l=20n nfin=8 $ same as nld1_x
Nld2_y y2 x2 vdd vdd pmos_lvt l=20n nfin=8 $ same as nld1_y
Ntail2 tail2 x2 vss vss nmos_lvt l=20n nfin=20 $ same as ntail1

* restore to full swing
Na_p a y1 vdd vdd pmos_lvt l=20n nfin=5 $ 5 to 3 balances ck_in at ss and ff, a fin either way moves it by about 1 ps
Na_n a y1 vss vss nmos_lvt l=20n nfin=3 $ with na_p
Nb_p b y2 vdd vdd pmos_lvt l=20n nfin=5 $ same as na_p
Nb_n b y2 vss vss nmos_lvt l=20n nfin=3 $ same as na_n

* weak cross-coupled pair aligns the crossings of a and b
Nhab_p b a vdd vdd pmos_lvt l=20n nfin=2 $ about 0.4 of the restoring inverter, stronger latches a and b at ss and ff
Nhab_n b a vss vss nmos_lvt l=20n nfin=1 $ with nhab_p
Nhba_p a b vdd vdd pmos_lvt l=20n nfin=2 $ same as nhab_p
Nhba_n a b vss vss nmos_lvt l=20n nfin=1 $ same as nhab_n

* output driver on a, a smaller dummy on b
Ndrv_p out a vdd vdd pmos_lvt l=20n nfin=8 $ drives delay_line and the tx clk_buf
Ndrv_n out a vss vss nmos_lvt l=20n nfin=6 $ ck_in within 0.15 ps of half the period at ss and ff through the clock channel
Ndum_p bd b vdd vdd pmos_lvt l=20n nfin=4 $ half of ndrv_p, a lighter load on b than a second full driver
Ndum_n bd b vss vss nmos_lvt l=20n nfin=3 $ half of ndrv_n

Cw_ct ct vss {wire*cfac}
Cw_x1 x1 vss {wire*cfac}
Cw_y1 y1 vss {wire*cfac}
Cw_tail1 tail1 vss {wire*cfac}
Cw_x2 x2 vss {wire*cfac}
Cw_y2 y2 vss {wire*cfac}
Cw_tail2 tail2 vss {wire*cfac}
Cw_a a vss {wire*cfac}
Cw_b b vss {wire*cfac}
Cw_bd bd vss {wire*cfac}
Cw_out out vss {wire*cfac}
.ends
