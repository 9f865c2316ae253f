.subckt dfe_mux hi_b lo_b prev force_0 force_1 dout vdd vss

* select, forced by force_0 (vref_hi) or force_1 (vref_lo)
Nforce_inv_n force_1_b force_1 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nforce_inv_p force_1_b force_1 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nsel_prev_n sel_mid prev sel_hi_b vss nmos_lvt l=20n nfin=2 $ oai21, the dfe loop path
Nsel_force_n sel_mid force_0 sel_hi_b vss nmos_lvt l=20n nfin=2 $ oai21, parallel with prev
Nsel_en_n sel_mid force_1_b vss vss nmos_lvt l=20n nfin=2 $ oai21 foot
Nsel_prev_p sel_stack prev vdd vdd pmos_lvt l=20n nfin=2 $ oai21, two-stack pull-up
Nsel_force_p sel_hi_b force_0 sel_stack vdd pmos_lvt l=20n nfin=2 $ oai21, two-stack pull-up
Nsel_en_p sel_hi_b force_1_b vdd vdd pmos_lvt l=20n nfin=1 $ static path, minimum size
Nsel_inv_n sel_hi sel_hi_b vss vss nmos_lvt l=20n nfin=1 $ drives two switch gates
Nsel_inv_p sel_hi sel_hi_b vdd vdd pmos_lvt l=20n nfin=2 $ drives two switch gates

* data
Nhi_n mux_b sel_hi hi_b vss nmos_lvt l=20n nfin=2 $ transmission gate into one inverter
Nhi_p mux_b sel_hi_b hi_b vdd pmos_lvt l=20n nfin=2 $ transmission gate into one inverter
Nlo_n mux_b sel_hi_b lo_b vss nmos_lvt l=20n nfin=2 $ transmission gate into one inverter
Nlo_p mux_b sel_hi lo_b vdd pmos_lvt l=20n nfin=2 $ transmission gate into one inverter
Nout_n dout mux_b vss vss nmos_lvt l=20n nfin=2 $ drives the other phase's select and the retime flop
Nout_p dout mux_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the other phase's select and the retime flop

Cw_force_1_b force_1_b vss {wire*cfac}
Cw_sel_mid sel_mid vss {wire*cfac}
Cw_sel_stack sel_stack vss {wire*cfac}
Cw_sel_hi_b sel_hi_b vss {wire*cfac}
Cw_sel_hi sel_hi vss {wire*cfac}
Cw_mux_b mux_b vss {wire*cfac}
Cw_dout dout vss {wire*cfac}
.ends dfe_mux
