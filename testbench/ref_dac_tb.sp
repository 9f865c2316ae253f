ref_dac testbench: every hi code, lo walking ones, independence, kick-back and settling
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
* The samplers are left off this deck because their trim nodes, held only by off switches, push
* every operating point of the sweep into minutes of source stepping. Their kick-back is drawn as
* a 2 fC triangle per decision, one per phase and 62.5 ps apart, the charge the decoupling is sized for.
Ikick vref_hi 0 dc 0 pwl(0 0 100p 0 105p 0.4m 110p 0 162.5p 0 167.5p 0.4m 172.5p 0)
Iprobe 0 vref_hi dc 0 ac 1

* A direct Newton start stalls on the code complement inverters (about 600 iterations a point
* through gmin stepping), so each operating point is reached by source stepping instead.
.options noopiter gminsteps=0 srcsteps=1

.control
set numdgt = 10
op
let supply = v(vdd)
set vsup = "$&supply"
let string_ua = -1e6*i(Vdd)
let power_uw = string_ua*supply
echo "string_current_ua = $&string_ua"
echo "dac_power_uw = $&power_uw"
set failures = 0
set results = $curplot
let hi_codes = vector(128)
let lo_during = vector(128)

* hi sweep, lo held at code 40
alter Vlo_3 dc = $vsup
alter Vlo_5 dc = $vsup
let index = 0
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
       if (point_hi lt 0) or (point_hi gt $vsup) or (point_lo lt 0) or (point_lo gt $vsup)
         let count = $failures + 1
         set failures = "$&count"
       end
       set point_plot = $curplot
       setplot $results
       let hi_codes[index] = {$point_plot}.point_hi
       let lo_during[index] = {$point_plot}.point_lo
       let index = index + 1
       destroy $point_plot
      end
     end
    end
   end
  end
 end
end

* lo walking ones, hi held at code 100
alter Vhi_6 dc = $vsup
alter Vhi_5 dc = $vsup
alter Vhi_4 dc = 0
alter Vhi_3 dc = 0
alter Vhi_2 dc = $vsup
alter Vhi_1 dc = 0
alter Vhi_0 dc = 0
let walk_error = vector(9)
let hi_during = vector(9)
let index = 0
foreach code 0 1 2 4 8 16 32 64 127
  let weight = 1
  foreach b 0 1 2 3 4 5 6
    let level = $vsup*(floor($code/weight) - 2*floor($code/(2*weight)))
    alter Vlo_$b dc = $&level
    let weight = 2*weight
  end
  op
  let point_hi = v(vref_hi)
  let point_lo = v(vref_lo)
  if (point_hi lt 0) or (point_hi gt $vsup) or (point_lo lt 0) or (point_lo gt $vsup)
    let count = $failures + 1
    set failures = "$&count"
  end
  set point_plot = $curplot
  setplot $results
  let walk_error[index] = {$point_plot}.point_lo - hi_codes[$code]
  let hi_during[index] = {$point_plot}.point_hi
  let index = index + 1
  destroy $point_plot
end

* linearity of the hi selector
let code = vector(128)
let lsb = (hi_codes[127] - hi_codes[0])/127
let dnl = (hi_codes[1,127] - hi_codes[0,126])/lsb - 1
let inl = (hi_codes - hi_codes[0])/lsb - code
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let step_min = vecmin(dnl) + 1
let monotonic = 0
if step_min gt 0
  let monotonic = 1
end
let vref_min = vecmin(hi_codes)
let vref_max = vecmax(hi_codes)
let min_fraction = vref_min/$vsup
let max_fraction = vref_max/$vsup
let lsb_mv = 1e3*lsb
let ideal_lsb_mv = 1e3*$vsup*0.5/127
echo "dnl_max_lsb = $&dnl_max"
echo "inl_max_lsb = $&inl_max"
echo "step_min_lsb = $&step_min"
echo "monotonic = $&monotonic"
echo "vref_min = $&vref_min"
echo "vref_max = $&vref_max"
echo "vref_min_fraction = $&min_fraction"
echo "vref_max_fraction = $&max_fraction"
echo "lsb_mv = $&lsb_mv"
echo "ideal_lsb_mv = $&ideal_lsb_mv"

* independence
let lo_shift = 1e3*(vecmax(lo_during) - vecmin(lo_during))
let hi_shift = 1e3*(vecmax(hi_during) - vecmin(hi_during))
let lo_error = 1e3*vecmax(abs(walk_error))
let lo_held_error = 1e3*abs(lo_during[0] - hi_codes[40])
let hi_held_error = 1e3*abs(hi_during[0] - hi_codes[100])
echo "lo_shift_in_hi_sweep_mv = $&lo_shift"
echo "hi_shift_in_lo_walk_mv = $&hi_shift"
echo "lo_walk_error_mv = $&lo_error"
echo "lo_held_error_mv = $&lo_held_error"
echo "hi_held_error_mv = $&hi_held_error"

* output impedance and one-step settling at code 0, the weakest path
alter Vhi_6 dc = 0
alter Vhi_5 dc = 0
alter Vhi_2 dc = 0
ac dec 50 100 1g
let zout = mag(v(vref_hi))
let r_out = zout[0]
let r_out_kohm = r_out/1e3
let f_pole = 0
meas ac f_pole when zout = r_out/sqrt(2)
let settle = -1
if f_pole gt 0
  let settle = 1e9*ln(10)/(2*pi*f_pole)
else
  let count = $failures + 1
  set failures = "$&count"
end
echo "r_out_kohm = $&r_out_kohm"
echo "settle_ns = $&settle"

* kick-back of two samplers at code 0
tran 1p 400p 0 1p
let droop = 1e3*(v(vref_hi)[0] - vecmin(v(vref_hi)))
let tran_end_ps = 1e12*time[length(time)-1]
if tran_end_ps lt 399.999
  let count = $failures + 1
  set failures = "$&count"
end
echo "tran_end_ps = $&tran_end_ps"
echo "kick_mv = $&droop"
echo "op_failures = $failures"
.endc
.end
