.subckt cs_sampler pad vref ck ckb cal_en trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 out_pad out_ref vdd vss

* calibration select
Ncal_inv_n cal_en_b cal_en vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Ncal_inv_p cal_en_b cal_en vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Npad_n in_pad cal_en_b pad vss nmos_lvt l=20n nfin=12 $ passes the low pod level
Npad_p in_pad cal_en pad vdd pmos_lvt l=20n nfin=96 $ in series with the sampling switch, so twice its width
Ncal_p in_pad cal_en_b vref vdd pmos_lvt l=20n nfin=96 $ same source impedance in calibration as from the pad
Nref_p in_ref vss vref vdd pmos_lvt l=20n nfin=96 $ always on, gives the reference side the pad side's injection

* sampling switches
Nsw_pad_n samp_pad ckb in_pad vss nmos_lvt l=20n nfin=10 $ low levels only, the pmos carries vref
Nsw_pad_p samp_pad ck in_pad vdd pmos_lvt l=20n nfin=48 $ ron*c under 3 ps at 0.7*vdd, ss
Nsw_ref_n samp_ref ckb in_ref vss nmos_lvt l=20n nfin=10 $ matches the pad side
Nsw_ref_p samp_ref ck in_ref vdd pmos_lvt l=20n nfin=48 $ matches the pad side
Cs_pad samp_pad vss {6.2f*cfac} $ kt/c under 0.85 mV at 100 °C with the capacitors 10 % low
Cs_ref samp_ref vss {6.2f*cfac} $ matches the pad side

* charge-steering latch
Npre_pad out_pad ck vdd vdd pmos_lvt l=20n nfin=6 $ restores c_d to a millivolt within the track phase
Npre_ref out_ref ck vdd vdd pmos_lvt l=20n nfin=6 $ restores c_d to a millivolt within the track phase
Nin_pad out_pad samp_pad tail vss nmos_lvt l=20n nfin=12 $ gain near 2 when the strongarm fires
Nin_ref out_ref samp_ref tail vss nmos_lvt l=20n nfin=12 $ gain near 2 when the strongarm fires
Nx_pad out_pad out_ref tail vss nmos_lvt l=20n nfin=2 $ regeneration, small so its offset stays minor
Nx_ref out_ref out_pad tail vss nmos_lvt l=20n nfin=2 $ regeneration, small so its offset stays minor
Ntail tail ck ctail vss nmos_lvt l=20n nfin=8 $ keeps the pair sources near c_t
Nreset ctail ckb vss vss nmos_lvt l=20n nfin=4 $ empties c_t within the track phase
Ct ctail vss {10f*cfac}
Cd_pad out_pad vss {1.5f*cfac}
Cd_ref out_ref vss {1.5f*cfac}

* offset trim, sign and magnitude
* trim_5=1 loads out_pad and raises the threshold, trim_5=0 loads out_ref and lowers it
Nsign_inv_n trim_5_b trim_5 vss vss nmos_lvt l=20n nfin=1 $ static control, minimum size
Nsign_inv_p trim_5_b trim_5 vdd vdd pmos_lvt l=20n nfin=1 $ static control, minimum size
Nsign_pad trim_top trim_5_b out_pad vdd pmos_lvt l=20n nfin=16 $ the whole bank follows the output within the evaluation
Nsign_ref trim_top trim_5 out_ref vdd pmos_lvt l=20n nfin=16 $ the whole bank follows the output within the evaluation
Ctrim_0 trim_top trim_bot_0 {0.66f*cfac}
Ctrim_1 trim_top trim_bot_1 {1.17f*cfac}
Ctrim_2 trim_top trim_bot_2 {2.18f*cfac}
Ctrim_3 trim_top trim_bot_3 {4.28f*cfac}
Ctrim_4 trim_top trim_bot_4 {8.4f*cfac}
Nbit_0 trim_bot_0 trim_0 vss vss nmos_lvt l=20n nfin=1 $ minimum size is fast enough
Nbit_1 trim_bot_1 trim_1 vss vss nmos_lvt l=20n nfin=1 $ minimum size is fast enough
Nbit_2 trim_bot_2 trim_2 vss vss nmos_lvt l=20n nfin=1 $ minimum size is fast enough
Nbit_3 trim_bot_3 trim_3 vss vss nmos_lvt l=20n nfin=3 $ scaled with its capacitor
Nbit_4 trim_bot_4 trim_4 vss vss nmos_lvt l=20n nfin=6 $ scaled with its capacitor

* the bank leaves its off-state load on the selected side, so a replica of the
* cleared bank sits on the other side to keep the two zero codes together. it is
* a replica rather than one capacitor because that load moves with the wire load
* on the floating plates.
Ndummy_pad trim_dummy trim_5 out_pad vdd pmos_lvt l=20n nfin=16 $ matches the sign switch
Ndummy_ref trim_dummy trim_5_b out_ref vdd pmos_lvt l=20n nfin=16 $ matches the sign switch
Cdummy_0 trim_dummy dummy_bot_0 {0.66f*cfac}
Cdummy_1 trim_dummy dummy_bot_1 {1.17f*cfac}
Cdummy_2 trim_dummy dummy_bot_2 {2.18f*cfac}
Cdummy_3 trim_dummy dummy_bot_3 {4.28f*cfac}
Cdummy_4 trim_dummy dummy_bot_4 {8.4f*cfac}
Ndummy_bit_0 dummy_bot_0 vss vss vss nmos_lvt l=20n nfin=1 $ held off, same junction as nbit_0
Ndummy_bit_1 dummy_bot_1 vss vss vss nmos_lvt l=20n nfin=1 $ held off, same junction as nbit_1
Ndummy_bit_2 dummy_bot_2 vss vss vss nmos_lvt l=20n nfin=1 $ held off, same junction as nbit_2
Ndummy_bit_3 dummy_bot_3 vss vss vss nmos_lvt l=20n nfin=3 $ held off, same junction as nbit_3
Ndummy_bit_4 dummy_bot_4 vss vss vss nmos_lvt l=20n nfin=6 $ held off, same junction as nbit_4

* wire load
Cw_cal_en_b cal_en_b vss {wire*cfac}
Cw_in_pad in_pad vss {wire*cfac}
Cw_in_ref in_ref vss {wire*cfac}
Cw_samp_pad samp_pad vss {wire*cfac}
Cw_samp_ref samp_ref vss {wire*cfac}
Cw_out_pad out_pad vss {wire*cfac}
Cw_out_ref out_ref vss {wire*cfac}
Cw_tail tail vss {wire*cfac}
Cw_ctail ctail vss {wire*cfac}
Cw_trim_5_b trim_5_b vss {wire*cfac}
Cw_trim_top trim_top vss {wire*cfac}
Cw_trim_dummy trim_dummy vss {wire*cfac}
Cw_trim_bot_0 trim_bot_0 vss {wire*cfac}
Cw_trim_bot_1 trim_bot_1 vss {wire*cfac}
Cw_trim_bot_2 trim_bot_2 vss {wire*cfac}
Cw_trim_bot_3 trim_bot_3 vss {wire*cfac}
Cw_trim_bot_4 trim_bot_4 vss {wire*cfac}
Cw_dummy_bot_0 dummy_bot_0 vss {wire*cfac}
Cw_dummy_bot_1 dummy_bot_1 vss {wire*cfac}
Cw_dummy_bot_2 dummy_bot_2 vss {wire*cfac}
Cw_dummy_bot_3 dummy_bot_3 vss {wire*cfac}
Cw_dummy_bot_4 dummy_bot_4 vss {wire*cfac}
.ends cs_sampler
