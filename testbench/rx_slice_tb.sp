rx_slice testbench, 16 Gb/s, 20 mV past each threshold
.include ../circuits/cs_sampler.sp
.include ../circuits/strongarm.sp
.include ../circuits/rs_latch.sp
.include ../circuits/dfe_mux.sp
.include ../circuits/rx_retime.sp
.include ../circuits/rx_slice.sp

* thresholds from resistor dividers: vref near 0.7*vdd, h1 near 45 mV
* about 200 ohm at each tap, so the sampler load moves the thresholds by well under 1 mV
.param r_hi_top=235 r_hi_bot=765 r_lo_top=365 r_lo_bot=635
.param vth_hi={vdd*r_hi_bot/(r_hi_top+r_hi_bot)} vth_lo={vdd*r_lo_bot/(r_lo_top+r_lo_bot)}

* driver source levels that put the pad 20 mV past a threshold or at a pod rail
* (the pad sits at 0.6*source + 0.4*vdd)
.param above_hi={(vth_hi+0.02-0.4*vdd)/0.6} below_hi={(vth_hi-0.02-0.4*vdd)/0.6}
.param above_lo={(vth_lo+0.02-0.4*vdd)/0.6} below_lo={(vth_lo-0.02-0.4*vdd)/0.6}
.param pod_high={vdd} pod_low=0

vsupply vdd 0 {vdd}
vslice vdd_slice 0 {vdd}

* reference dividers with decoupling
rhi_top vdd vref_hi {r_hi_top*rfac}
rhi_bot vref_hi 0 {r_hi_bot*rfac}
chi vref_hi 0 {2p*cfac}
rlo_top vdd vref_lo {r_lo_top*rfac}
rlo_bot vref_lo 0 {r_lo_bot*rfac}
clo vref_lo 0 {2p*cfac}

* pad: 40 ohm driver against 60 ohm termination, one bit every 62.5 ps from 400 ps
* bits below_hi and above_lo lie between the thresholds, so they read 0 after a 1 and 1 after a 0
vdrive drive 0 pwl(
+ 0 {pod_high}
+ 423.75p {pod_high} 438.75p {pod_low}
+ 486.25p {pod_low} 501.25p {pod_high}
+ 548.75p {pod_high} 563.75p {pod_low}
+ 611.25p {pod_low} 626.25p {above_hi}
+ 673.75p {above_hi} 688.75p {below_lo}
+ 736.25p {below_lo} 751.25p {above_hi}
+ 798.75p {above_hi} 813.75p {below_lo}
+ 861.25p {below_lo} 876.25p {below_hi}
+ 923.75p {below_hi} 938.75p {above_hi}
+ 986.25p {above_hi} 1001.25p {below_hi}
+ 1048.75p {below_hi} 1063.75p {below_lo}
+ 1111.25p {below_lo} 1126.25p {above_lo}
+ 1173.75p {above_lo} 1188.75p {above_hi}
+ 1236.25p {above_hi} 1251.25p {above_lo}
+ 1298.75p {above_lo} 1313.75p {below_lo}
+ 1361.25p {below_lo} 1376.25p {above_hi}
+ 1423.75p {above_hi} 1438.75p {below_hi}
+ 1486.25p {below_hi} 1501.25p {below_lo}
+ 1548.75p {below_lo} 1563.75p {below_hi}
+ 1611.25p {below_hi} 1626.25p {pod_low}
+ 1673.75p {pod_low} 1688.75p {above_lo}
+ 1736.25p {above_lo} 1751.25p {pod_high}
+ 1798.75p {pod_high} 1813.75p {above_lo}
+ 1861.25p {above_lo} 1876.25p {above_hi}
+ 1923.75p {above_hi} 1938.75p {above_hi}
+ 1986.25p {above_hi} 2001.25p {below_hi}
+ 2048.75p {below_hi} 2063.75p {below_hi}
+ 2111.25p {below_hi} 2126.25p {below_lo}
+ 2173.75p {below_lo} 2188.75p {below_lo}
+ 2236.25p {below_lo} 2251.25p {above_lo}
+ 2298.75p {above_lo} 2313.75p {above_lo}
+ 2361.25p {above_lo} 2376.25p {pod_high}
+ 2423.75p {pod_high} 2438.75p {pod_high}
+ 2486.25p {pod_high} 2501.25p {pod_low}
+ 2548.75p {pod_low} 2563.75p {pod_low}
+ 2611.25p {pod_low} 2626.25p {above_hi}
+ 2673.75p {above_hi} 2688.75p {below_lo}
+ 2736.25p {below_lo} 2751.25p {below_hi}
+ 2798.75p {below_hi} 2813.75p {above_lo}
+ )
rdrive drive pad {40*rfac}
rterm vdd pad {60*rfac}
cpad pad 0 {180f*cfac}

* clocks: pwl into two inverters, 40 fF of other load on each phase
* the source edges lead ck0/ck180 by the inverter delay, about 6 ps
vck0 ck0_src 0 pwl(0 0 12p {vdd} 62.5p {vdd} 74.5p 0 125p 0) r=0 td=388.00p
vck180 ck180_src 0 pwl(0 {vdd} 12p 0 62.5p 0 74.5p {vdd} 125p {vdd}) r=0 td=388.00p
Ndrv_ck0_1n ck0_mid ck0_src 0 0 nmos_lvt l=20n nfin=20
Ndrv_ck0_1p ck0_mid ck0_src vdd vdd pmos_lvt l=20n nfin=20
Ndrv_ck0_2n ck0 ck0_mid 0 0 nmos_lvt l=20n nfin=80
Ndrv_ck0_2p ck0 ck0_mid vdd vdd pmos_lvt l=20n nfin=80
Cload_ck0 ck0 0 {40f*cfac}
Ndrv_ck180_1n ck180_mid ck180_src 0 0 nmos_lvt l=20n nfin=20
Ndrv_ck180_1p ck180_mid ck180_src vdd vdd pmos_lvt l=20n nfin=20
Ndrv_ck180_2n ck180 ck180_mid 0 0 nmos_lvt l=20n nfin=80
Ndrv_ck180_2p ck180 ck180_mid vdd vdd pmos_lvt l=20n nfin=80
Cload_ck180 ck180 0 {40f*cfac}

* controls: normal dfe, trims at code zero
vcal cal_en 0 0
vforce0 dfe_force_0 0 0
vforce1 dfe_force_1 0 0
vtrim trim_zero 0 0

* demux flop inputs as load
Cd_even d_even 0 {1f*cfac}
Cd_odd d_odd 0 {1f*cfac}

Xslice pad vref_hi vref_lo ck0 ck180 cal_en dfe_force_0 dfe_force_1
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero
+ d_even d_odd vdd_slice 0 rx_slice

* the dynamic nodes of the slice have no dc operating point that ngspice finds
* at every corner, so the run starts from rest with the thresholds preset and
* settles during the 400 ps before the first compared bit
.ic v(vref_hi)={vth_hi} v(vref_lo)={vth_lo}

.tran 0.5p 3200p uic

.control
run
let half = v(vdd)[0]/2

* each bit read from d_even or d_odd at the opposite clock edge 187.5 ps after it was sampled;
* clock edges are counted from 380 ps, after the start-up edges
meas tran bit_00 find v(d_even) when v(ck180)=$&half rise=2 td=380p
meas tran bit_01 find v(d_odd) when v(ck0)=$&half rise=3 td=380p
meas tran bit_02 find v(d_even) when v(ck180)=$&half rise=3 td=380p
meas tran bit_03 find v(d_odd) when v(ck0)=$&half rise=4 td=380p
meas tran bit_04 find v(d_even) when v(ck180)=$&half rise=4 td=380p
meas tran bit_05 find v(d_odd) when v(ck0)=$&half rise=5 td=380p
meas tran bit_06 find v(d_even) when v(ck180)=$&half rise=5 td=380p
meas tran bit_07 find v(d_odd) when v(ck0)=$&half rise=6 td=380p
meas tran bit_08 find v(d_even) when v(ck180)=$&half rise=6 td=380p
meas tran bit_09 find v(d_odd) when v(ck0)=$&half rise=7 td=380p
meas tran bit_10 find v(d_even) when v(ck180)=$&half rise=7 td=380p
meas tran bit_11 find v(d_odd) when v(ck0)=$&half rise=8 td=380p
meas tran bit_12 find v(d_even) when v(ck180)=$&half rise=8 td=380p
meas tran bit_13 find v(d_odd) when v(ck0)=$&half rise=9 td=380p
meas tran bit_14 find v(d_even) when v(ck180)=$&half rise=9 td=380p
meas tran bit_15 find v(d_odd) when v(ck0)=$&half rise=10 td=380p
meas tran bit_16 find v(d_even) when v(ck180)=$&half rise=10 td=380p
meas tran bit_17 find v(d_odd) when v(ck0)=$&half rise=11 td=380p
meas tran bit_18 find v(d_even) when v(ck180)=$&half rise=11 td=380p
meas tran bit_19 find v(d_odd) when v(ck0)=$&half rise=12 td=380p
meas tran bit_20 find v(d_even) when v(ck180)=$&half rise=12 td=380p
meas tran bit_21 find v(d_odd) when v(ck0)=$&half rise=13 td=380p
meas tran bit_22 find v(d_even) when v(ck180)=$&half rise=13 td=380p
meas tran bit_23 find v(d_odd) when v(ck0)=$&half rise=14 td=380p
meas tran bit_24 find v(d_even) when v(ck180)=$&half rise=14 td=380p
meas tran bit_25 find v(d_odd) when v(ck0)=$&half rise=15 td=380p
meas tran bit_26 find v(d_even) when v(ck180)=$&half rise=15 td=380p
meas tran bit_27 find v(d_odd) when v(ck0)=$&half rise=16 td=380p
meas tran bit_28 find v(d_even) when v(ck180)=$&half rise=16 td=380p
meas tran bit_29 find v(d_odd) when v(ck0)=$&half rise=17 td=380p
meas tran bit_30 find v(d_even) when v(ck180)=$&half rise=17 td=380p
meas tran bit_31 find v(d_odd) when v(ck0)=$&half rise=18 td=380p
meas tran bit_32 find v(d_even) when v(ck180)=$&half rise=18 td=380p
meas tran bit_33 find v(d_odd) when v(ck0)=$&half rise=19 td=380p
meas tran bit_34 find v(d_even) when v(ck180)=$&half rise=19 td=380p
meas tran bit_35 find v(d_odd) when v(ck0)=$&half rise=20 td=380p
meas tran bit_36 find v(d_even) when v(ck180)=$&half rise=20 td=380p
meas tran bit_37 find v(d_odd) when v(ck0)=$&half rise=21 td=380p
meas tran bit_38 find v(d_even) when v(ck180)=$&half rise=21 td=380p
meas tran bit_39 find v(d_odd) when v(ck0)=$&half rise=22 td=380p

compose expected values 1 0 1 0 1 0 1 0 1 1 0 0 1 1 0 0 1 0 0 1 0 1 1 0 1 1 0 1 0 0 1 0 1 1 0 0 1 0 1 0
compose read values bit_00 bit_01 bit_02 bit_03 bit_04 bit_05 bit_06 bit_07 bit_08 bit_09 bit_10 bit_11 bit_12 bit_13 bit_14 bit_15 bit_16 bit_17 bit_18 bit_19 bit_20 bit_21 bit_22 bit_23 bit_24 bit_25 bit_26 bit_27 bit_28 bit_29 bit_30 bit_31 bit_32 bit_33 bit_34 bit_35 bit_36 bit_37 bit_38 bit_39
let decided = read gt half
let errors = mean(abs(decided - expected))*length(expected)
echo pattern  VGVGHLHLhHhLlHlLHhLhGlVlHHhhLLllVVGGHLhl
let k = 0
while k < length(expected)
  let e = expected[k]
  let g = decided[k]
  echo bit $&k expected $&e read $&g
  let k = k + 1
end
print errors

* path delays on chosen bits: even bits 34 (fall) and 36 (rise), odd bits 33 (rise) and 35 (fall)
meas tran edge_even_rise when v(ck0)=$&half rise=19 td=380p
meas tran strongarm_even_rise when v(xslice.ck_sa_even)=$&half rise=1 td=$&edge_even_rise
meas tran latch_even_rise when v(xslice.dec_e_hi)=$&half rise=1 td=$&edge_even_rise
meas tran mux_even_rise when v(xslice.mux_even)=$&half rise=1 td=$&edge_even_rise
let late_even_rise = edge_even_rise + 30p
meas tran capture_even_rise when v(xslice.xretime_even.clk_d)=$&half rise=1 td=$&late_even_rise
meas tran out_even_rise when v(d_even)=$&half rise=1 td=$&edge_even_rise
let t_strongarm_clock_even_rise = strongarm_even_rise - edge_even_rise
let t_latch_even_rise = latch_even_rise - edge_even_rise
let t_mux_even_rise = mux_even_rise - edge_even_rise
let t_capture_even_rise = capture_even_rise - edge_even_rise
let t_d_even_rise = out_even_rise - edge_even_rise
print t_strongarm_clock_even_rise t_latch_even_rise t_mux_even_rise t_capture_even_rise t_d_even_rise
meas tran edge_even_fall when v(ck0)=$&half rise=18 td=380p
meas tran strongarm_even_fall when v(xslice.ck_sa_even)=$&half rise=1 td=$&edge_even_fall
meas tran latch_even_fall when v(xslice.dec_e_hi)=$&half fall=1 td=$&edge_even_fall
meas tran mux_even_fall when v(xslice.mux_even)=$&half fall=1 td=$&edge_even_fall
let late_even_fall = edge_even_fall + 30p
meas tran capture_even_fall when v(xslice.xretime_even.clk_d)=$&half rise=1 td=$&late_even_fall
meas tran out_even_fall when v(d_even)=$&half fall=1 td=$&edge_even_fall
let t_strongarm_clock_even_fall = strongarm_even_fall - edge_even_fall
let t_latch_even_fall = latch_even_fall - edge_even_fall
let t_mux_even_fall = mux_even_fall - edge_even_fall
let t_capture_even_fall = capture_even_fall - edge_even_fall
let t_d_even_fall = out_even_fall - edge_even_fall
print t_strongarm_clock_even_fall t_latch_even_fall t_mux_even_fall t_capture_even_fall t_d_even_fall
meas tran edge_odd_rise when v(ck180)=$&half rise=17 td=380p
meas tran strongarm_odd_rise when v(xslice.ck_sa_odd)=$&half rise=1 td=$&edge_odd_rise
meas tran latch_odd_rise when v(xslice.dec_o_hi)=$&half rise=1 td=$&edge_odd_rise
meas tran mux_odd_rise when v(xslice.mux_odd)=$&half rise=1 td=$&edge_odd_rise
let late_odd_rise = edge_odd_rise + 30p
meas tran capture_odd_rise when v(xslice.xretime_odd.clk_d)=$&half rise=1 td=$&late_odd_rise
meas tran out_odd_rise when v(d_odd)=$&half rise=1 td=$&edge_odd_rise
let t_strongarm_clock_odd_rise = strongarm_odd_rise - edge_odd_rise
let t_latch_odd_rise = latch_odd_rise - edge_odd_rise
let t_mux_odd_rise = mux_odd_rise - edge_odd_rise
let t_capture_odd_rise = capture_odd_rise - edge_odd_rise
let t_d_odd_rise = out_odd_rise - edge_odd_rise
print t_strongarm_clock_odd_rise t_latch_odd_rise t_mux_odd_rise t_capture_odd_rise t_d_odd_rise
meas tran edge_odd_fall when v(ck180)=$&half rise=18 td=380p
meas tran strongarm_odd_fall when v(xslice.ck_sa_odd)=$&half rise=1 td=$&edge_odd_fall
meas tran latch_odd_fall when v(xslice.dec_o_hi)=$&half fall=1 td=$&edge_odd_fall
meas tran mux_odd_fall when v(xslice.mux_odd)=$&half fall=1 td=$&edge_odd_fall
let late_odd_fall = edge_odd_fall + 30p
meas tran capture_odd_fall when v(xslice.xretime_odd.clk_d)=$&half rise=1 td=$&late_odd_fall
meas tran out_odd_fall when v(d_odd)=$&half fall=1 td=$&edge_odd_fall
let t_strongarm_clock_odd_fall = strongarm_odd_fall - edge_odd_fall
let t_latch_odd_fall = latch_odd_fall - edge_odd_fall
let t_mux_odd_fall = mux_odd_fall - edge_odd_fall
let t_capture_odd_fall = capture_odd_fall - edge_odd_fall
let t_d_odd_fall = out_odd_fall - edge_odd_fall
print t_strongarm_clock_odd_fall t_latch_odd_fall t_mux_odd_fall t_capture_odd_fall t_d_odd_fall

* every change of d_even and d_odd, timed from the edge that sampled its bit
let d_even_first = 1
let d_even_last = 0
let d_even_changes = 0
let n = 2
while n < 20
  let k = 2*(n-1)+0
  let now = expected[k]
  let before = expected[k-2]
  if now ne before
    let edge = 0
    meas tran edge when v(ck0)=$&half rise=$&n td=380p
    let start = edge + 60p
    let moved = 0
    meas tran moved when v(d_even)=$&half cross=1 td=$&start
    let dly = moved - edge
    if dly < d_even_first
      let d_even_first = dly
    end
    if dly > d_even_last
      let d_even_last = dly
    end
    let d_even_changes = d_even_changes + 1
  end
  let n = n + 1
end
print d_even_changes d_even_first d_even_last
let d_odd_first = 1
let d_odd_last = 0
let d_odd_changes = 0
let n = 2
while n < 20
  let k = 2*(n-1)+1
  let now = expected[k]
  let before = expected[k-2]
  if now ne before
    let edge = 0
    meas tran edge when v(ck180)=$&half rise=$&n td=380p
    let start = edge + 60p
    let moved = 0
    meas tran moved when v(d_odd)=$&half cross=1 td=$&start
    let dly = moved - edge
    if dly < d_odd_first
      let d_odd_first = dly
    end
    if dly > d_odd_last
      let d_odd_last = dly
    end
    let d_odd_changes = d_odd_changes + 1
  end
  let n = n + 1
end
print d_odd_changes d_odd_first d_odd_last

* a held bit never moves: count every crossing after the first compared bit
meas tran sampled when v(ck0)=$&half rise=2 td=380p
let start = sampled + 60p
let high = v(d_even) gt half
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let counted = time[1,points-1] gt start
let d_even_crossings = mean(abs(later - earlier)*counted)*(points-1)
let d_even_expected_changes = 0
let k = 2
while k < length(expected)
  let now = expected[k]
  let before = expected[k-2]
  if now ne before
    let d_even_expected_changes = d_even_expected_changes + 1
  end
  let k = k + 2
end
print d_even_crossings d_even_expected_changes
meas tran sampled when v(ck180)=$&half rise=2 td=380p
let start = sampled + 60p
let high = v(d_odd) gt half
let points = length(high)
let later = high[1,points-1]
let earlier = high[0,points-2]
let counted = time[1,points-1] gt start
let d_odd_crossings = mean(abs(later - earlier)*counted)*(points-1)
let d_odd_expected_changes = 0
let k = 3
while k < length(expected)
  let now = expected[k]
  let before = expected[k-2]
  if now ne before
    let d_odd_expected_changes = d_odd_expected_changes + 1
  end
  let k = k + 2
end
print d_odd_crossings d_odd_expected_changes

* supply of the slice alone
meas tran slice_current avg i(vslice) from=400p to=2900p
let slice_power_uw = -slice_current*v(vdd)[0]*1e6
let slice_energy_fj_per_bit = slice_power_uw*1e-6/16e9*1e15
print slice_power_uw slice_energy_fj_per_bit

* clock edges at the slice
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran ck0_rise_start when v(ck0)=$&low rise=4 td=380p
meas tran ck0_rise_end when v(ck0)=$&high rise=4 td=380p
meas tran ck0_fall_start when v(ck0)=$&high fall=4 td=380p
meas tran ck0_fall_end when v(ck0)=$&low fall=4 td=380p
let ck0_rise_ps = (ck0_rise_end - ck0_rise_start)*1e12
let ck0_fall_ps = (ck0_fall_end - ck0_fall_start)*1e12
print ck0_rise_ps ck0_fall_ps
.endc
.end
