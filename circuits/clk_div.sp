.subckt clk_div ck ckb rst_n c4i c4ib c4q c4qb c2 c2b vdd vss

* reset retiming, two flops on ck
Nsync1_pd sync1_px rst_n vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync1_pc sync1_x ck sync1_px vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync1_nd sync1_x rst_n vss vss nmos_lvt l=20n nfin=1 $ minimum
Nsync1_py sync1_y ck vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync1_nx sync1_y sync1_x sync1_ny vss nmos_lvt l=20n nfin=3 $ y falls first, keeps the output glitch small
Nsync1_nc sync1_ny ck vss vss nmos_lvt l=20n nfin=3 $ y falls first, keeps the output glitch small
Nsync1_pq sync1_qb sync1_y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync1_nc2 sync1_qb ck sync1_nq vss nmos_lvt l=20n nfin=2 $ series pair, weaker than the stage before
Nsync1_ny sync1_nq sync1_y vss vss nmos_lvt l=20n nfin=2 $ series pair, weaker than the stage before
Nsync1_pi sync1_q sync1_qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync1_ni sync1_q sync1_qb vss vss nmos_lvt l=20n nfin=1 $ minimum

Nsync2_pd sync2_px sync1_q vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync2_pc sync2_x ck sync2_px vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync2_nd sync2_x sync1_q vss vss nmos_lvt l=20n nfin=1 $ minimum
Nsync2_py sync2_y ck vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync2_nx sync2_y sync2_x sync2_ny vss nmos_lvt l=20n nfin=3 $ y falls first, keeps the output glitch small
Nsync2_nc sync2_ny ck vss vss nmos_lvt l=20n nfin=3 $ y falls first, keeps the output glitch small
Nsync2_pq rst_sync sync2_y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync2_nc2 rst_sync ck sync2_nq vss nmos_lvt l=20n nfin=2 $ series pair, weaker than the stage before
Nsync2_ny sync2_nq sync2_y vss vss nmos_lvt l=20n nfin=2 $ series pair, weaker than the stage before
Nsync2_pi rst_sync_n rst_sync vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nsync2_ni rst_sync_n rst_sync vss vss nmos_lvt l=20n nfin=1 $ minimum

* 4 GHz ring, i and ib on ck, q and qb on ckb
* the ring shifts whatever pattern it holds, so it needs one reset after power-up.
* each output is driven from the flop that holds its complement, so c4i, c4q and c2
* sit on a static low node in reset and every rising output edge takes the same path.
Ni_pc i_px ck vdd vdd pmos_lvt l=20n nfin=2 $ matches the parallel pair
Ni_pr i_x rst_sync_n i_px vdd pmos_lvt l=20n nfin=2 $ reset input
Ni_pd i_x q_qb i_px vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Ni_nd i_x q_qb i_nx vss nmos_lvt l=20n nfin=1 $ minimum, slow pull-down keeps the hold margin when the reset releases just after ck
Ni_nr i_nx rst_sync_n vss vss nmos_lvt l=20n nfin=1 $ minimum, slow pull-down keeps the hold margin when the reset releases just after ck
Ni_py i_y ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Ni_nx i_y i_x i_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Ni_nc i_ny ck vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Ni_pq i_qb i_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Ni_nc2 i_qb ck i_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Ni_ny i_nq i_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Ni_kp i_qb i_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Ni_kn i_qb i_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Ni_pp i_pre i_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Ni_np i_pre i_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Ni_po c4ib i_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Ni_no c4ib i_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

Nib_pc ib_px ck vdd vdd pmos_lvt l=20n nfin=3 $ three in series, widened
Nib_pr ib_pm rst_sync ib_px vdd pmos_lvt l=20n nfin=3 $ three in series, widened
Nib_pd ib_x qb_qb ib_pm vdd pmos_lvt l=20n nfin=3 $ three in series, widened
Nib_nd ib_x qb_qb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nib_nr ib_x rst_sync vss vss nmos_lvt l=20n nfin=1 $ minimum
Nib_py ib_y ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nib_nx ib_y ib_x ib_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nib_nc ib_ny ck vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nib_pq ib_qb ib_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Nib_nc2 ib_qb ck ib_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nib_ny ib_nq ib_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nib_kp ib_qb ib_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nib_kn ib_qb ib_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nib_pp ib_pre ib_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Nib_np ib_pre ib_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Nib_po c4i ib_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Nib_no c4i ib_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

Nq_pd q_px ib_qb vdd vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nq_pc q_x ckb q_px vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nq_nd q_x ib_qb vss vss nmos_lvt l=20n nfin=2 $ settles within half a period
Nq_py q_y ckb vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nq_nx q_y q_x q_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nq_nc q_ny ckb vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nq_pq q_qb q_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Nq_nc2 q_qb ckb q_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nq_ny q_nq q_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nq_kp q_qb q_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nq_kn q_qb q_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nq_pp q_pre q_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Nq_np q_pre q_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Nq_po c4qb q_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Nq_no c4qb q_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

Nqb_pd qb_px i_qb vdd vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nqb_pc qb_x ckb qb_px vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nqb_nd qb_x i_qb vss vss nmos_lvt l=20n nfin=2 $ settles within half a period
Nqb_py qb_y ckb vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nqb_nx qb_y qb_x qb_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nqb_nc qb_ny ckb vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nqb_pq qb_qb qb_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Nqb_nc2 qb_qb ckb qb_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nqb_ny qb_nq qb_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nqb_kp qb_qb qb_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nqb_kn qb_qb qb_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nqb_pp qb_pre qb_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Nqb_np qb_pre qb_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Nqb_po c4q qb_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Nqb_no c4q qb_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

* 2 GHz pair on c4i, each toggling on its own state
Nc_pd c_px c_qb vdd vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nc_pc c_x c4i c_px vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Nc_nd c_x c_qb vss vss nmos_lvt l=20n nfin=2 $ settles within half a period
Nc_py c_y c4i vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nc_nx c_y c_x c_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nc_nc c_ny c4i vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Nc_pq c_qb c_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Nc_nc2 c_qb c4i c_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nc_ny c_nq c_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Nc_rst c_qb rst_sync_n vdd vdd pmos_lvt l=20n nfin=3 $ overrides the keeper while c4i is stopped
Nc_kp c_qb c_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nc_kn c_qb c_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Nc_pp c_pre c_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Nc_np c_pre c_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Nc_po c2b c_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Nc_no c2b c_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

Ncb_pd cb_px cb_qb vdd vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Ncb_pc cb_x c4i cb_px vdd pmos_lvt l=20n nfin=2 $ settles within half a period
Ncb_nd cb_x cb_qb vss vss nmos_lvt l=20n nfin=2 $ settles within half a period
Ncb_py cb_y c4i vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Ncb_nx cb_y cb_x cb_ny vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Ncb_nc cb_ny c4i vss vss nmos_lvt l=20n nfin=4 $ y falls first, keeps the output glitch small
Ncb_pq cb_qb cb_y vdd vdd pmos_lvt l=20n nfin=4 $ drives the predriver, overrides the keeper
Ncb_nc2 cb_qb c4i cb_nq vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Ncb_ny cb_nq cb_y vss vss nmos_lvt l=20n nfin=4 $ series pair, overrides the keeper
Ncb_rst cb_qb rst_sync vss vss nmos_lvt l=20n nfin=3 $ overrides the keeper while c4i is stopped
Ncb_kp cb_qb cb_pre vdd vdd pmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Ncb_kn cb_qb cb_pre vss vss nmos_lvt l=20n nfin=1 $ keeper, holds the state when the clock stops
Ncb_pp cb_pre cb_qb vdd vdd pmos_lvt l=20n nfin=7 $ fan-out of five into the driver
Ncb_np cb_pre cb_qb vss vss nmos_lvt l=20n nfin=5 $ fan-out of five into the driver
Ncb_po c2 cb_pre vdd vdd pmos_lvt l=20n nfin=36 $ 15 fF edge under 15 ps at ss
Ncb_no c2 cb_pre vss vss nmos_lvt l=20n nfin=26 $ 15 fF edge under 15 ps at ss

* wire load
Cw_sync1_px sync1_px vss {wire*cfac}
Cw_sync1_x sync1_x vss {wire*cfac}
Cw_sync1_y sync1_y vss {wire*cfac}
Cw_sync1_ny sync1_ny vss {wire*cfac}
Cw_sync1_qb sync1_qb vss {wire*cfac}
Cw_sync1_nq sync1_nq vss {wire*cfac}
Cw_sync1_q sync1_q vss {wire*cfac}
Cw_sync2_px sync2_px vss {wire*cfac}
Cw_sync2_x sync2_x vss {wire*cfac}
Cw_sync2_y sync2_y vss {wire*cfac}
Cw_sync2_ny sync2_ny vss {wire*cfac}
Cw_rst_sync rst_sync vss {wire*cfac}
Cw_sync2_nq sync2_nq vss {wire*cfac}
Cw_rst_sync_n rst_sync_n vss {wire*cfac}
Cw_i_px i_px vss {wire*cfac}
Cw_i_x i_x vss {wire*cfac}
Cw_q_qb q_qb vss {wire*cfac}
Cw_i_nx i_nx vss {wire*cfac}
Cw_i_y i_y vss {wire*cfac}
Cw_i_ny i_ny vss {wire*cfac}
Cw_i_qb i_qb vss {wire*cfac}
Cw_i_nq i_nq vss {wire*cfac}
Cw_i_pre i_pre vss {wire*cfac}
Cw_c4ib c4ib vss {wire*cfac}
Cw_ib_px ib_px vss {wire*cfac}
Cw_ib_pm ib_pm vss {wire*cfac}
Cw_ib_x ib_x vss {wire*cfac}
Cw_qb_qb qb_qb vss {wire*cfac}
Cw_ib_y ib_y vss {wire*cfac}
Cw_ib_ny ib_ny vss {wire*cfac}
Cw_ib_qb ib_qb vss {wire*cfac}
Cw_ib_nq ib_nq vss {wire*cfac}
Cw_ib_pre ib_pre vss {wire*cfac}
Cw_c4i c4i vss {wire*cfac}
Cw_q_px q_px vss {wire*cfac}
Cw_q_x q_x vss {wire*cfac}
Cw_q_y q_y vss {wire*cfac}
Cw_q_ny q_ny vss {wire*cfac}
Cw_q_nq q_nq vss {wire*cfac}
Cw_q_pre q_pre vss {wire*cfac}
Cw_c4qb c4qb vss {wire*cfac}
Cw_qb_px qb_px vss {wire*cfac}
Cw_qb_x qb_x vss {wire*cfac}
Cw_qb_y qb_y vss {wire*cfac}
Cw_qb_ny qb_ny vss {wire*cfac}
Cw_qb_nq qb_nq vss {wire*cfac}
Cw_qb_pre qb_pre vss {wire*cfac}
Cw_c4q c4q vss {wire*cfac}
Cw_c_px c_px vss {wire*cfac}
Cw_c_qb c_qb vss {wire*cfac}
Cw_c_x c_x vss {wire*cfac}
Cw_c_y c_y vss {wire*cfac}
Cw_c_ny c_ny vss {wire*cfac}
Cw_c_nq c_nq vss {wire*cfac}
Cw_c_pre c_pre vss {wire*cfac}
Cw_c2b c2b vss {wire*cfac}
Cw_cb_px cb_px vss {wire*cfac}
Cw_cb_qb cb_qb vss {wire*cfac}
Cw_cb_x cb_x vss {wire*cfac}
Cw_cb_y cb_y vss {wire*cfac}
Cw_cb_ny cb_ny vss {wire*cfac}
Cw_cb_nq cb_nq vss {wire*cfac}
Cw_cb_pre cb_pre vss {wire*cfac}
Cw_c2 c2 vss {wire*cfac}
.ends
