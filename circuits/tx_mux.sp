.subckt tx_mux sa sb tck tckb dout vdd vss

* sa branch, on while tck is high
Na_p a_p sa vdd vdd pmos_lvt l=20n nfin=8 $ stacked pair, mid edge 15 ps at tt
Na_pc mid tckb a_p vdd pmos_lvt l=20n nfin=8 $ stacked pair, mid edge 15 ps at tt
Na_nc mid tck a_n vss nmos_lvt l=20n nfin=6 $ stacked pair, mid edge 15 ps at tt
Na_n a_n sa vss vss nmos_lvt l=20n nfin=6 $ stacked pair, mid edge 15 ps at tt
Cw_a_p a_p vss {wire*cfac}
Cw_a_n a_n vss {wire*cfac}

* sb branch, on while tck is low
Nb_p b_p sb vdd vdd pmos_lvt l=20n nfin=8 $ same as the sa branch for equal bit widths
Nb_pc mid tck b_p vdd pmos_lvt l=20n nfin=8 $ same as the sa branch for equal bit widths
Nb_nc mid tckb b_n vss nmos_lvt l=20n nfin=6 $ same as the sa branch for equal bit widths
Nb_n b_n sb vss vss nmos_lvt l=20n nfin=6 $ same as the sa branch for equal bit widths
Cw_b_p b_p vss {wire*cfac}
Cw_b_n b_n vss {wire*cfac}
Cw_mid mid vss {wire*cfac}

* output buffer
Nout_p dout mid vdd vdd pmos_lvt l=20n nfin=14 $ 36-fin pod_driver input, 7 ps edge at tt
Nout_n dout mid vss vss nmos_lvt l=20n nfin=10 $ 36-fin pod_driver input, 7 ps edge at tt
Cw_dout dout vss {wire*cfac}

.ends
