ref_dac testbench: every code of both selectors, independence, kick-back and settling
.include ../circuits/ref_dac.sp

Vdd vdd 0 {vdd}

* code drivers
Vhi_0 hi_drive_0 0 0
Vhi_1 hi_drive_1 0 0
Vhi_2 hi_drive_2 0 0
Vhi_3 hi_drive_3 0 0
Vhi_4 hi_drive_4 0 0
Vhi_5 hi_drive_5 0 0
Vhi_6 hi_drive_6 0 0
Vlo_0 lo_drive_0 0 0
Vlo_1 lo_drive_1 0 0
Vlo_2 lo_drive_2 0 0
Vlo_3 lo_drive_3 0 0
Vlo_4 lo_drive_4 0 0
Vlo_5 lo_drive_5 0 0
Vlo_6 lo_drive_6 0 0
Rhi_0 hi_drive_0 hi_code_0 1k
Rhi_1 hi_drive_1 hi_code_1 1k
Rhi_2 hi_drive_2 hi_code_2 1k
Rhi_3 hi_drive_3 hi_code_3 1k
Rhi_4 hi_drive_4 hi_code_4 1k
Rhi_5 hi_drive_5 hi_code_5 1k
Rhi_6 hi_drive_6 hi_code_6 1k
Rlo_0 lo_drive_0 lo_code_0 1k
Rlo_1 lo_drive_1 lo_code_1 1k
Rlo_2 lo_drive_2 lo_code_2 1k
Rlo_3 lo_drive_3 lo_code_3 1k
Rlo_4 lo_drive_4 lo_code_4 1k
Rlo_5 lo_drive_5 lo_code_5 1k
Rlo_6 lo_drive_6 lo_code_6 1k
Cw_hi_code_0 hi_code_0 0 {wire*cfac}
Cw_hi_code_1 hi_code_1 0 {wire*cfac}
Cw_hi_code_2 hi_code_2 0 {wire*cfac}
Cw_hi_code_3 hi_code_3 0 {wire*cfac}
Cw_hi_code_4 hi_code_4 0 {wire*cfac}
Cw_hi_code_5 hi_code_5 0 {wire*cfac}
Cw_hi_code_6 hi_code_6 0 {wire*cfac}
Cw_lo_code_0 lo_code_0 0 {wire*cfac}
Cw_lo_code_1 lo_code_1 0 {wire*cfac}
Cw_lo_code_2 lo_code_2 0 {wire*cfac}
Cw_lo_code_3 lo_code_3 0 {wire*cfac}
Cw_lo_code_4 lo_code_4 0 {wire*cfac}
Cw_lo_code_5 lo_code_5 0 {wire*cfac}
Cw_lo_code_6 lo_code_6 0 {wire*cfac}

Xdac hi_code_0 hi_code_1 hi_code_2 hi_code_3 hi_code_4 hi_code_5 hi_code_6
+ lo_code_0 lo_code_1 lo_code_2 lo_code_3 lo_code_4 lo_code_5 lo_code_6
+ vref_hi vref_lo vdd 0 ref_dac

* sampler stand-ins
* No sampler netlist is loaded here, so its kick-back is a 2 fC triangle per decision, one per phase
* (62.5 ps apart), which is the worst charge of two samplers on one output.
Ikick vref_hi 0 dc 0 pwl(0 0 100p 0 105p 0.4m 110p 0 162.5p 0 167.5p 0.4m 172.5p 0)
Iprobe 0 vref_hi dc 0 ac 1

.control
set numdgt = 10
op
let supply = v(vdd)
set vsup = "$&supply"
let string_current = -i(Vdd)
let string_ua = 1e6*string_current
let power_uw = 1e6*string_current*supply
echo "string_current_ua = $&string_ua"
echo "dac_power_uw = $&power_uw"

* hi sweep, lo held at code 40
alter Vlo_3 dc = $vsup
alter Vlo_5 dc = $vsup
set hi_list = ( )
set lo_held = ( )
let failures = 0
foreach b6 0 1
 foreach b5 0 1
  foreach b4 0 1
   foreach b3 0 1
    foreach b2 0 1
     foreach b1 0 1
      foreach b0 0 1
       let level = $b6*$vsup
       alter Vhi_6 dc = $&level
       let level = $b5*$vsup
       alter Vhi_5 dc = $&level
       let level = $b4*$vsup
       alter Vhi_4 dc = $&level
       let level = $b3*$vsup
       alter Vhi_3 dc = $&level
       let level = $b2*$vsup
       alter Vhi_2 dc = $&level
       let level = $b1*$vsup
       alter Vhi_1 dc = $&level
       let level = $b0*$vsup
       alter Vhi_0 dc = $&level
       op
       let point_hi = v(vref_hi)
       let point_lo = v(vref_lo)
       if (point_hi < 0) | (point_hi > $vsup) | (point_lo < 0) | (point_lo > $vsup)
         let failures = failures + 1
       end
       set hi_list = ( $hi_list "$&point_hi" )
       set lo_held = ( $lo_held "$&point_lo" )
      end
     end
    end
   end
  end
 end
end

* lo sweep, hi held at code 100
alter Vhi_6 dc = $vsup
alter Vhi_5 dc = $vsup
alter Vhi_4 dc = 0
alter Vhi_3 dc = 0
alter Vhi_2 dc = $vsup
alter Vhi_1 dc = 0
alter Vhi_0 dc = 0
set lo_list = ( )
set hi_held = ( )
foreach b6 0 1
 foreach b5 0 1
  foreach b4 0 1
   foreach b3 0 1
    foreach b2 0 1
     foreach b1 0 1
      foreach b0 0 1
       let level = $b6*$vsup
       alter Vlo_6 dc = $&level
       let level = $b5*$vsup
       alter Vlo_5 dc = $&level
       let level = $b4*$vsup
       alter Vlo_4 dc = $&level
       let level = $b3*$vsup
       alter Vlo_3 dc = $&level
       let level = $b2*$vsup
       alter Vlo_2 dc = $&level
       let level = $b1*$vsup
       alter Vlo_1 dc = $&level
       let level = $b0*$vsup
       alter Vlo_0 dc = $&level
       op
       let point_hi = v(vref_hi)
       let point_lo = v(vref_lo)
       if (point_hi < 0) | (point_hi > $vsup) | (point_lo < 0) | (point_lo > $vsup)
         let failures = failures + 1
       end
       set lo_list = ( $lo_list "$&point_lo" )
       set hi_held = ( $hi_held "$&point_hi" )
      end
     end
    end
   end
  end
 end
end

* linearity of both selectors
compose hi_codes values $hi_list
compose lo_codes values $lo_list
compose lo_during values $lo_held
compose hi_during values $hi_held
let code = vector(128)
let lsb_hi = (hi_codes[127] - hi_codes[0])/127
let lsb_lo = (lo_codes[127] - lo_codes[0])/127
let dnl_hi = (hi_codes[1,127] - hi_codes[0,126])/lsb_hi - 1
let dnl_lo = (lo_codes[1,127] - lo_codes[0,126])/lsb_lo - 1
let inl_hi = (hi_codes - hi_codes[0])/lsb_hi - code
let inl_lo = (lo_codes - lo_codes[0])/lsb_lo - code
let dnl_max = vecmax(abs(dnl_hi))
if vecmax(abs(dnl_lo)) > dnl_max
  let dnl_max = vecmax(abs(dnl_lo))
end
let inl_max = vecmax(abs(inl_hi))
if vecmax(abs(inl_lo)) > inl_max
  let inl_max = vecmax(abs(inl_lo))
end
let step_min = vecmin(dnl_hi) + 1
if vecmin(dnl_lo) + 1 < step_min
  let step_min = vecmin(dnl_lo) + 1
end
let monotonic = step_min > 0
let vref_min = vecmin(hi_codes)
if vecmin(lo_codes) < vref_min
  let vref_min = vecmin(lo_codes)
end
let vref_max = vecmax(hi_codes)
if vecmax(lo_codes) > vref_max
  let vref_max = vecmax(lo_codes)
end
let min_frac = vref_min/supply
let max_frac = vref_max/supply
let lsb_mv = 1e3*(lsb_hi + lsb_lo)/2
let ideal_lsb_mv = 1e3*supply*0.5/127
echo "op_failures = $&failures"
echo "dnl_max_lsb = $&dnl_max"
echo "inl_max_lsb = $&inl_max"
echo "step_min_lsb = $&step_min"
echo "monotonic = $&monotonic"
echo "vref_min = $&vref_min"
echo "vref_max = $&vref_max"
echo "vref_min_frac = $&min_frac"
echo "vref_max_frac = $&max_frac"
echo "lsb_mv = $&lsb_mv"
echo "ideal_lsb_mv = $&ideal_lsb_mv"

* independence
let lo_shift = 1e3*(vecmax(lo_during) - vecmin(lo_during))
let hi_shift = 1e3*(vecmax(hi_during) - vecmin(hi_during))
let match = 1e3*vecmax(abs(hi_codes - lo_codes))
let lo_error = 1e3*abs(lo_during[0] - hi_codes[40])
let hi_error = 1e3*abs(hi_during[0] - lo_codes[100])
echo "lo_shift_during_hi_sweep_mv = $&lo_shift"
echo "hi_shift_during_lo_sweep_mv = $&hi_shift"
echo "selector_match_mv = $&match"
echo "lo_held_error_mv = $&lo_error"
echo "hi_held_error_mv = $&hi_error"

* output resistance and settling at code 0, the weakest path
alter Vhi_6 dc = 0
alter Vhi_5 dc = 0
alter Vhi_2 dc = 0
ac dec 50 100 1g
let zout = mag(v(vref_hi))
let r_out = zout[0]
let r_out_kohm = r_out/1e3
let f_pole = 0
meas ac f_pole when zout = r_out/sqrt(2)
if f_pole > 0
  let tau = 1/(2*pi*f_pole)
  let settle = 1e9*tau*ln(10)
else
  let settle = -1
  let failures = failures + 1
end
echo "r_out_kohm = $&r_out_kohm"
echo "settle_ns = $&settle"

* kick-back of two samplers at code 0
tran 1p 400p
let droop = 1e3*(v(vref_hi)[0] - vecmin(v(vref_hi)))
echo "kick_mv = $&droop"
.endc
.end
