demux_2to8 with rx_div, and clk_div on its own
.include ../circuits/demux_flop.sp
.include ../circuits/demux_2to8.sp
.include ../circuits/clk_div.sp

* data change after its sampling edge, at the sources. the data drivers lead the clock
* drivers by about 5 ps, so the pins see about 98 ps in copy a and 171 ps in copy b
.param toff_a=103p toff_b=176p

vdd vdd 0 {vdd}
vdiv_a vdd_div_a 0 {vdd}
vdemux_a vdd_demux_a 0 {vdd}
vdiv_c vdd_div_c 0 {vdd}

* ck0 rises at 100p + k*125p, ck180 half a period later
vck0 ck0_src 0 pwl(0 0 94p 0 106p {vdd} 156.5p {vdd} 168.5p 0 219p 0) r=94p
vck180 ck180_src 0 pwl(0 {vdd} 94p {vdd} 106p 0 156.5p 0 168.5p {vdd} 219p {vdd}) r=94p

* serial prbs7 pattern 1111111000000100..., bit 2k on d_even and bit 2k+1 on d_odd
vde_a de_src_a 0 pwl(0 {vdd}
+ {100p+4*125p+toff_a-5p} {vdd} {100p+4*125p+toff_a+5p} 0 {100p+10*125p+toff_a-5p} 0 {100p+10*125p+toff_a+5p} {vdd}
+ {100p+11*125p+toff_a-5p} {vdd} {100p+11*125p+toff_a+5p} 0 {100p+16*125p+toff_a-5p} 0 {100p+16*125p+toff_a+5p} {vdd}
+ {100p+18*125p+toff_a-5p} {vdd} {100p+18*125p+toff_a+5p} 0 {100p+22*125p+toff_a-5p} 0 {100p+22*125p+toff_a+5p} {vdd}
+ {100p+23*125p+toff_a-5p} {vdd} {100p+23*125p+toff_a+5p} 0 {100p+24*125p+toff_a-5p} 0 {100p+24*125p+toff_a+5p} {vdd}
+ {100p+25*125p+toff_a-5p} {vdd} {100p+25*125p+toff_a+5p} 0 {100p+28*125p+toff_a-5p} 0 {100p+28*125p+toff_a+5p} {vdd}
+ {100p+32*125p+toff_a-5p} {vdd} {100p+32*125p+toff_a+5p} 0 {100p+34*125p+toff_a-5p} 0 {100p+34*125p+toff_a+5p} {vdd}
+ {100p+35*125p+toff_a-5p} {vdd} {100p+35*125p+toff_a+5p} 0)
vdo_a do_src_a 0 pwl(0 {vdd}
+ {162.5p+3*125p+toff_a-5p} {vdd} {162.5p+3*125p+toff_a+5p} 0 {162.5p+6*125p+toff_a-5p} 0 {162.5p+6*125p+toff_a+5p} {vdd}
+ {162.5p+7*125p+toff_a-5p} {vdd} {162.5p+7*125p+toff_a+5p} 0 {162.5p+9*125p+toff_a-5p} 0 {162.5p+9*125p+toff_a+5p} {vdd}
+ {162.5p+10*125p+toff_a-5p} {vdd} {162.5p+10*125p+toff_a+5p} 0 {162.5p+12*125p+toff_a-5p} 0 {162.5p+12*125p+toff_a+5p} {vdd}
+ {162.5p+14*125p+toff_a-5p} {vdd} {162.5p+14*125p+toff_a+5p} 0 {162.5p+15*125p+toff_a-5p} 0 {162.5p+15*125p+toff_a+5p} {vdd}
+ {162.5p+17*125p+toff_a-5p} {vdd} {162.5p+17*125p+toff_a+5p} 0 {162.5p+18*125p+toff_a-5p} 0 {162.5p+18*125p+toff_a+5p} {vdd}
+ {162.5p+19*125p+toff_a-5p} {vdd} {162.5p+19*125p+toff_a+5p} 0 {162.5p+20*125p+toff_a-5p} 0 {162.5p+20*125p+toff_a+5p} {vdd}
+ {162.5p+22*125p+toff_a-5p} {vdd} {162.5p+22*125p+toff_a+5p} 0 {162.5p+23*125p+toff_a-5p} 0 {162.5p+23*125p+toff_a+5p} {vdd}
+ {162.5p+27*125p+toff_a-5p} {vdd} {162.5p+27*125p+toff_a+5p} 0 {162.5p+28*125p+toff_a-5p} 0 {162.5p+28*125p+toff_a+5p} {vdd}
+ {162.5p+30*125p+toff_a-5p} {vdd} {162.5p+30*125p+toff_a+5p} 0 {162.5p+33*125p+toff_a-5p} 0 {162.5p+33*125p+toff_a+5p} {vdd}
+ {162.5p+35*125p+toff_a-5p} {vdd} {162.5p+35*125p+toff_a+5p} 0 {162.5p+36*125p+toff_a-5p} 0 {162.5p+36*125p+toff_a+5p} {vdd}
+ {162.5p+37*125p+toff_a-5p} {vdd} {162.5p+37*125p+toff_a+5p} 0)
vde_b de_src_b 0 pwl(0 {vdd}
+ {100p+4*125p+toff_b-5p} {vdd} {100p+4*125p+toff_b+5p} 0 {100p+10*125p+toff_b-5p} 0 {100p+10*125p+toff_b+5p} {vdd}
+ {100p+11*125p+toff_b-5p} {vdd} {100p+11*125p+toff_b+5p} 0 {100p+16*125p+toff_b-5p} 0 {100p+16*125p+toff_b+5p} {vdd}
+ {100p+18*125p+toff_b-5p} {vdd} {100p+18*125p+toff_b+5p} 0 {100p+22*125p+toff_b-5p} 0 {100p+22*125p+toff_b+5p} {vdd}
+ {100p+23*125p+toff_b-5p} {vdd} {100p+23*125p+toff_b+5p} 0 {100p+24*125p+toff_b-5p} 0 {100p+24*125p+toff_b+5p} {vdd}
+ {100p+25*125p+toff_b-5p} {vdd} {100p+25*125p+toff_b+5p} 0 {100p+28*125p+toff_b-5p} 0 {100p+28*125p+toff_b+5p} {vdd}
+ {100p+32*125p+toff_b-5p} {vdd} {100p+32*125p+toff_b+5p} 0 {100p+34*125p+toff_b-5p} 0 {100p+34*125p+toff_b+5p} {vdd}
+ {100p+35*125p+toff_b-5p} {vdd} {100p+35*125p+toff_b+5p} 0)
vdo_b do_src_b 0 pwl(0 {vdd}
+ {162.5p+3*125p+toff_b-5p} {vdd} {162.5p+3*125p+toff_b+5p} 0 {162.5p+6*125p+toff_b-5p} 0 {162.5p+6*125p+toff_b+5p} {vdd}
+ {162.5p+7*125p+toff_b-5p} {vdd} {162.5p+7*125p+toff_b+5p} 0 {162.5p+9*125p+toff_b-5p} 0 {162.5p+9*125p+toff_b+5p} {vdd}
+ {162.5p+10*125p+toff_b-5p} {vdd} {162.5p+10*125p+toff_b+5p} 0 {162.5p+12*125p+toff_b-5p} 0 {162.5p+12*125p+toff_b+5p} {vdd}
+ {162.5p+14*125p+toff_b-5p} {vdd} {162.5p+14*125p+toff_b+5p} 0 {162.5p+15*125p+toff_b-5p} 0 {162.5p+15*125p+toff_b+5p} {vdd}
+ {162.5p+17*125p+toff_b-5p} {vdd} {162.5p+17*125p+toff_b+5p} 0 {162.5p+18*125p+toff_b-5p} 0 {162.5p+18*125p+toff_b+5p} {vdd}
+ {162.5p+19*125p+toff_b-5p} {vdd} {162.5p+19*125p+toff_b+5p} 0 {162.5p+20*125p+toff_b-5p} 0 {162.5p+20*125p+toff_b+5p} {vdd}
+ {162.5p+22*125p+toff_b-5p} {vdd} {162.5p+22*125p+toff_b+5p} 0 {162.5p+23*125p+toff_b-5p} 0 {162.5p+23*125p+toff_b+5p} {vdd}
+ {162.5p+27*125p+toff_b-5p} {vdd} {162.5p+27*125p+toff_b+5p} 0 {162.5p+28*125p+toff_b-5p} 0 {162.5p+28*125p+toff_b+5p} {vdd}
+ {162.5p+30*125p+toff_b-5p} {vdd} {162.5p+30*125p+toff_b+5p} 0 {162.5p+33*125p+toff_b-5p} 0 {162.5p+33*125p+toff_b+5p} {vdd}
+ {162.5p+35*125p+toff_b-5p} {vdd} {162.5p+35*125p+toff_b+5p} 0 {162.5p+36*125p+toff_b-5p} 0 {162.5p+36*125p+toff_b+5p} {vdd}
+ {162.5p+37*125p+toff_b-5p} {vdd} {162.5p+37*125p+toff_b+5p} 0)

* reset released between ck180 edges, at a different phase in each copy
vrst_a rst_src_a 0 pwl(0 {vdd} 431p {vdd} 443p 0)
vrst_c rst_src_c 0 pwl(0 {vdd} 511p {vdd} 523p 0)

.subckt clock_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=1
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid 0 0 nmos_lvt l=20n nfin=3
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
.ends
.subckt data_driver in out vdd
Nn1 mid in 0 0 nmos_lvt l=20n nfin=1
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1
Nn2 out mid 0 0 nmos_lvt l=20n nfin=1
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2
.ends
.subckt inverter in out vdd
Nn out in 0 0 nmos_lvt l=20n nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin=1
.ends

* copy a, rx_div and demux
Xck0_a ck0_src ck0_a vdd clock_driver
Xck180_a ck180_src ck180_a vdd clock_driver
Xde_a de_src_a d_even_a vdd data_driver
Xdo_a do_src_a d_odd_a vdd data_driver
Xrst_a rst_src_a rst_n_a vdd inverter
Xdiv_a ck180_a ck0_a rst_n_a c4i_a c4ib_a c4q_a c4qb_a c2_a c2b_a vdd_div_a 0 clk_div
Xdemux_a d_even_a d_odd_a c4i_a c4ib_a c4q_a c4qb_a c2_a c2b_a rx_data_0_a rx_data_1_a rx_data_2_a rx_data_3_a rx_data_4_a rx_data_5_a rx_data_6_a rx_data_7_a rx_clk2g_a vdd_demux_a 0 demux_2to8
* logic inputs and route
Cdata_0_a rx_data_0_a 0 {2f*cfac}
Cdata_1_a rx_data_1_a 0 {2f*cfac}
Cdata_2_a rx_data_2_a 0 {2f*cfac}
Cdata_3_a rx_data_3_a 0 {2f*cfac}
Cdata_4_a rx_data_4_a 0 {2f*cfac}
Cdata_5_a rx_data_5_a 0 {2f*cfac}
Cdata_6_a rx_data_6_a 0 {2f*cfac}
Cdata_7_a rx_data_7_a 0 {2f*cfac}
Cclk2g_a rx_clk2g_a 0 {10f*cfac}
Cw_ck0_a ck0_a 0 {wire*cfac}
Cw_ck180_a ck180_a 0 {wire*cfac}
Cw_d_even_a d_even_a 0 {wire*cfac}
Cw_d_odd_a d_odd_a 0 {wire*cfac}

* copy b, rx_div and demux
Xck0_b ck0_src ck0_b vdd clock_driver
Xck180_b ck180_src ck180_b vdd clock_driver
Xde_b de_src_b d_even_b vdd data_driver
Xdo_b do_src_b d_odd_b vdd data_driver
Xdiv_b ck180_b ck0_b rst_n_a c4i_b c4ib_b c4q_b c4qb_b c2_b c2b_b vdd 0 clk_div
Xdemux_b d_even_b d_odd_b c4i_b c4ib_b c4q_b c4qb_b c2_b c2b_b rx_data_0_b rx_data_1_b rx_data_2_b rx_data_3_b rx_data_4_b rx_data_5_b rx_data_6_b rx_data_7_b rx_clk2g_b vdd 0 demux_2to8
* logic inputs and route
Cdata_0_b rx_data_0_b 0 {2f*cfac}
Cdata_1_b rx_data_1_b 0 {2f*cfac}
Cdata_2_b rx_data_2_b 0 {2f*cfac}
Cdata_3_b rx_data_3_b 0 {2f*cfac}
Cdata_4_b rx_data_4_b 0 {2f*cfac}
Cdata_5_b rx_data_5_b 0 {2f*cfac}
Cdata_6_b rx_data_6_b 0 {2f*cfac}
Cdata_7_b rx_data_7_b 0 {2f*cfac}
Cclk2g_b rx_clk2g_b 0 {10f*cfac}
Cw_ck0_b ck0_b 0 {wire*cfac}
Cw_ck180_b ck180_b 0 {wire*cfac}
Cw_d_even_b d_even_b 0 {wire*cfac}
Cw_d_odd_b d_odd_b 0 {wire*cfac}

* copy c, divider alone, each output loaded with the 15 fF it must drive
Xck0_c ck0_src ck0_c vdd clock_driver
Xck180_c ck180_src ck180_c vdd clock_driver
Xrst_c rst_src_c rst_n_c vdd inverter
Xdiv_c ck180_c ck0_c rst_n_c c4i_c c4ib_c c4q_c c4qb_c c2_c c2b_c vdd_div_c 0 clk_div
Cload_c4i_c c4i_c 0 {15f*cfac}
Cload_c4ib_c c4ib_c 0 {15f*cfac}
Cload_c4q_c c4q_c 0 {15f*cfac}
Cload_c4qb_c c4qb_c 0 {15f*cfac}
Cload_c2_c c2_c 0 {15f*cfac}
Cload_c2b_c c2b_c 0 {15f*cfac}

* the flops are dynamic and have no unique operating point, so the run starts from
* zero and the reset sets the state
.tran 0.5p 4.4n uic

.control
run
let failures = 0
let tend = time[length(time)-1]
print tend
if tend lt 4.399e-9
  let failures = failures + 1
end
meas tran vsupply avg v(vdd) from=1n to=2n
let vh = 0.5*vsupply
let v20 = 0.2*vsupply
let v80 = 0.8*vsupply
let v10 = 0.1*vsupply
let v90 = 0.9*vsupply

* start-up, the first c4i rise must come on the 3rd ck rising edge after rst_n rises
foreach c a c
  let t_rst = -1
  let t_first_i = -1
  let t_first_q = -1
  meas tran t_rst when v(rst_n_$c)=$&vh rise=1
  meas tran t_first_i when v(c4i_$c)=$&vh rise=1 td=$&t_rst
  meas tran t_first_q when v(c4q_$c)=$&vh rise=1 td=$&t_first_i
  if t_first_q lt 0
    let failures = failures + 1
  end
  let n = 1
  let first_c4i_edge = 0
  while n le 6
    let t_edge = 1
    meas tran t_edge when v(ck180_$c)=$&vh rise=$&n td=$&t_rst
    if t_edge lt t_first_i
      let first_c4i_edge = n
    end
    let n = n + 1
  end
  if t_rst lt 0 or t_first_i lt 0
    let failures = failures + 1
  end
  let t_held = t_rst - 5e-12
  let reset_c4i = -1
  let reset_c4q = -1
  let reset_c2 = -1
  meas tran reset_c4i find v(c4i_$c) at=$&t_held
  meas tran reset_c4q find v(c4q_$c) at=$&t_held
  meas tran reset_c2 find v(c2_$c) at=$&t_held
  let first_c4q_after_c4i_ps = (t_first_q - t_first_i)*1e12
  echo "divider copy $c, rst_n released at $&t_rst s"
  print first_c4i_edge first_c4q_after_c4i_ps reset_c4i reset_c4q reset_c2
end

* divider delays from the 50 % points, copy a with the demux load, copy c with 15 fF
foreach c a c
  let t_i = -1
  let t_ib = -1
  let t_q = -1
  let t_qb = -1
  let t_c2 = -1
  let t_c2b = -1
  let t_if = -1
  meas tran t_i when v(c4i_$c)=$&vh rise=1 td=2.5n
  meas tran t_if when v(c4i_$c)=$&vh fall=1 td=2.5n
  meas tran t_ib when v(c4ib_$c)=$&vh rise=1 td=2.5n
  meas tran t_q when v(c4q_$c)=$&vh rise=1 td=$&t_i
  meas tran t_qb when v(c4qb_$c)=$&vh rise=1 td=2.5n
  meas tran t_c2 when v(c2_$c)=$&vh rise=1 td=2.5n
  meas tran t_c2b when v(c2b_$c)=$&vh rise=1 td=2.5n
  if t_i lt 0 or t_if lt 0 or t_ib lt 0 or t_q lt 0 or t_qb lt 0 or t_c2 lt 0 or t_c2b lt 0
    let failures = failures + 1
  end
  foreach v ck_i ck_if ck_ib ck_q ck_qb c4i_c2 c4i_c2b rise_c4i fall_c4i rise_c4q fall_c4q rise_c2 fall_c2 ck_rise
    let $v = -1
  end
  let tb = t_i - 100e-12
  meas tran ck_i when v(ck180_$c)=$&vh rise=1 td=$&tb
  let tb = t_if - 100e-12
  meas tran ck_if when v(ck180_$c)=$&vh rise=1 td=$&tb
  let tb = t_ib - 100e-12
  meas tran ck_ib when v(ck180_$c)=$&vh rise=1 td=$&tb
  let tb = t_q - 100e-12
  meas tran ck_q when v(ck0_$c)=$&vh rise=1 td=$&tb
  let tb = t_qb - 100e-12
  meas tran ck_qb when v(ck0_$c)=$&vh rise=1 td=$&tb
  let tb = t_c2 - 100e-12
  meas tran c4i_c2 when v(c4i_$c)=$&vh rise=1 td=$&tb
  let tb = t_c2b - 100e-12
  meas tran c4i_c2b when v(c4i_$c)=$&vh rise=1 td=$&tb
  let delay_c4i_rise_ps = (t_i - ck_i)*1e12
  let delay_c4i_fall_ps = (t_if - ck_if)*1e12
  let delay_c4ib_rise_ps = (t_ib - ck_ib)*1e12
  let delay_c4q_rise_ps = (t_q - ck_q)*1e12
  let delay_c4qb_rise_ps = (t_qb - ck_qb)*1e12
  let delay_c2_rise_from_c4i_ps = (t_c2 - c4i_c2)*1e12
  let delay_c2b_rise_from_c4i_ps = (t_c2b - c4i_c2b)*1e12
  let c4i_to_c4q_ps = (t_q - t_i)*1e12
  let ck180_to_ck0_ps = (ck_q - ck_i)*1e12
  let t_qf = -1
  let t_c2f = -1
  meas tran t_qf when v(c4q_$c)=$&vh fall=1 td=2.5n
  meas tran t_c2f when v(c2_$c)=$&vh fall=1 td=2.5n
  let tb = t_i - 30e-12
  meas tran rise_c4i trig v(c4i_$c) val=$&v20 rise=1 td=$&tb targ v(c4i_$c) val=$&v80 rise=1 td=$&tb
  let tb = t_if - 30e-12
  meas tran fall_c4i trig v(c4i_$c) val=$&v80 fall=1 td=$&tb targ v(c4i_$c) val=$&v20 fall=1 td=$&tb
  let tb = t_q - 30e-12
  meas tran rise_c4q trig v(c4q_$c) val=$&v20 rise=1 td=$&tb targ v(c4q_$c) val=$&v80 rise=1 td=$&tb
  let tb = t_qf - 30e-12
  meas tran fall_c4q trig v(c4q_$c) val=$&v80 fall=1 td=$&tb targ v(c4q_$c) val=$&v20 fall=1 td=$&tb
  let tb = t_c2 - 30e-12
  meas tran rise_c2 trig v(c2_$c) val=$&v20 rise=1 td=$&tb targ v(c2_$c) val=$&v80 rise=1 td=$&tb
  let tb = t_c2f - 30e-12
  meas tran fall_c2 trig v(c2_$c) val=$&v80 fall=1 td=$&tb targ v(c2_$c) val=$&v20 fall=1 td=$&tb
  let tb = ck_i - 30e-12
  meas tran ck_rise trig v(ck180_$c) val=$&v10 rise=1 td=$&tb targ v(ck180_$c) val=$&v90 rise=1 td=$&tb
  let ck180_edge_10_90_ps = ck_rise*1e12
  let found = (t_qf gt 0)*(t_c2f gt 0)*(ck_i gt 0)*(ck_if gt 0)*(ck_ib gt 0)*(ck_q gt 0)*(ck_qb gt 0)*(c4i_c2 gt 0)*(c4i_c2b gt 0)
  let found = found*(rise_c4i gt 0)*(fall_c4i gt 0)*(rise_c4q gt 0)*(fall_c4q gt 0)*(rise_c2 gt 0)*(fall_c2 gt 0)*(ck_rise gt 0)
  if found eq 0
    let failures = failures + 1
  end
  let edge_20_80_max_ps = 1e12*max(max(max(rise_c4i, fall_c4i), max(rise_c4q, fall_c4q)), max(rise_c2, fall_c2))
  echo "divider copy $c"
  print delay_c4i_rise_ps delay_c4i_fall_ps delay_c4ib_rise_ps delay_c4q_rise_ps delay_c4qb_rise_ps
  print delay_c2_rise_from_c4i_ps delay_c2b_rise_from_c4i_ps ck180_to_ck0_ps c4i_to_c4q_ps
  print ck180_edge_10_90_ps edge_20_80_max_ps
end

* demux capture: even bit 16 and odd bit 17 change, their predecessors do not
foreach c a b
  let t_de = -1
  let t_do = -1
  let t_ce = -1
  let t_cbe = -1
  let t_co = -1
  let t_cbo = -1
  let ck0_k = -1
  let ck180_k = -1
  meas tran ck0_k when v(ck0_$c)=$&vh rise=1 td=2.06n
  meas tran t_de when v(d_even_$c)=$&vh cross=1 td=$&ck0_k
  meas tran ck180_k when v(ck180_$c)=$&vh rise=1 td=2.2475n
  meas tran t_do when v(d_odd_$c)=$&vh cross=1 td=$&ck180_k
  let tb = ck0_k + 182.5e-12
  meas tran t_ce when v(c4i_$c)=$&vh rise=1 td=$&tb
  meas tran t_cbe when v(c4ib_$c)=$&vh rise=1 td=$&tb
  let tb = ck180_k + 182.5e-12
  meas tran t_co when v(c4q_$c)=$&vh rise=1 td=$&tb
  meas tran t_cbo when v(c4qb_$c)=$&vh rise=1 td=$&tb
  if t_de lt 0 or t_do lt 0 or t_ce lt 0 or t_cbe lt 0 or t_co lt 0 or t_cbo lt 0 or ck0_k lt 0 or ck180_k lt 0
    let failures = failures + 1
  end
  let cap_e = min(t_ce, t_cbe)
  let cap_o = min(t_co, t_cbo)
  let offset_even_ps = (t_de - ck0_k)*1e12
  let offset_odd_ps = (t_do - ck180_k)*1e12
  let even_data_to_clock_ps = (cap_e - t_de)*1e12
  let even_clock_to_next_data_ps = (t_de + 125e-12 - cap_e)*1e12
  let odd_data_to_clock_ps = (cap_o - t_do)*1e12
  let odd_clock_to_next_data_ps = (t_do + 125e-12 - cap_o)*1e12
  echo "demux copy $c"
  print offset_even_ps offset_odd_ps even_data_to_clock_ps even_clock_to_next_data_ps odd_data_to_clock_ps odd_clock_to_next_data_ps
end

* words: serial bits 8..55 of the pattern, rx_data_0 first in time
let nwords = 6
compose expected values 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0
foreach c a b
  let errors = 0
  let bits_checked = 0
  let late_min_ps = 1000
  let late_max_ps = 0
  let prev = vector(8)*0 - 1
  let w = 0
  while w lt nwords
    let t_word = -1
    let n = w + 1
    meas tran t_word when v(rx_clk2g_$c)=$&vh rise=$&n td=1.2n
    if t_word lt 0
      let failures = failures + 1
    end
    let t_sample = t_word + 250e-12
    let k = 0
    set got = ""
    set want = ""
    foreach i 0 1 2 3 4 5 6 7
      let level = -1
      meas tran level find v(rx_data_{$i}_{$c}) at=$&t_sample
      if level lt -0.5
        let failures = failures + 1
      end
      let bit = level gt vh
      let expect = expected[8*w + k]
      if bit ne expect
        let errors = errors + 1
      end
      let bits_checked = bits_checked + 1
      if w gt 0 and bit ne prev[k]
        let t_change = -1
        meas tran t_change when v(rx_data_{$i}_{$c})=$&vh cross=1 td=$&t_word
        if t_change lt t_word or t_change gt t_sample
          let failures = failures + 1
        else
          let late_min_ps = min(late_min_ps, (t_change - t_word)*1e12)
          let late_max_ps = max(late_max_ps, (t_change - t_word)*1e12)
        end
      end
      let prev[k] = bit
      set got = "$got $&bit"
      set want = "$want $&expect"
      let k = k + 1
    end
    echo "copy $c word $&w rx_data_0..7 =$got, expected$want"
    let w = w + 1
  end
  echo "demux copy $c"
  print bits_checked errors late_min_ps late_max_ps
end

* supply power over four word periods, copy a with its real loads, copy c with 15 fF
let i_div = 1
let i_demux = 1
let i_div_15f = 1
meas tran i_div avg i(vdiv_a) from=2n to=4n
meas tran i_demux avg i(vdemux_a) from=2n to=4n
meas tran i_div_15f avg i(vdiv_c) from=2n to=4n
if i_div gt 0 or i_demux gt 0 or i_div_15f gt 0
  let failures = failures + 1
end
let p_rx_div_uw = -i_div*vsupply*1e6
let p_demux_uw = -i_demux*vsupply*1e6
let p_div_15f_uw = -i_div_15f*vsupply*1e6
print p_rx_div_uw p_demux_uw p_div_15f_uw
print failures
.endc
.end
