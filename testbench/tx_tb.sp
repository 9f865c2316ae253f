write path from tx_data to the pad, 16 Gb/s
.include ../circuits/ser_flop.sp
.include ../circuits/ser_latch.sp
.include ../circuits/ser_8to2.sp
.include ../circuits/tx_mux.sp
.include ../circuits/pod_driver.sp

* divider clock-to-output delay and the extra lag of c2 behind c4i, both swept in the control block
.param tdiv=10p c2lag=0p

.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=16
Nn y a vss vss nmos_lvt l=20n nfin=12
.ends

.subckt bench_clk_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=48
Nn y a vss vss nmos_lvt l=20n nfin=36
.ends

.subckt bench_div_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=28
Nn y a vss vss nmos_lvt l=20n nfin=21
.ends

* supplies, one per block for power
Vser vdd_ser 0 {vdd}
Vmux vdd_mux 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vterm vdd_term 0 {vdd}
Vbench vdd_bench 0 {vdd}

* tck and tckb, rising tck at 75 ps + 125 ps n
Vtck tck_src 0 pulse({vdd} 0 70p 10p 10p 52.5p 125p)
Vtckb tckb_src 0 pulse(0 {vdd} 70p 10p 10p 52.5p 125p)
Xtck tck_src tck vdd_bench 0 bench_clk_inv
Xtckb tckb_src tckb vdd_bench 0 bench_clk_inv
* tx_div clock inputs and the clk_buf wire
Ctck_div tck 0 {20f*cfac}
Ctckb_div tckb 0 {20f*cfac}

* tx_div outputs: c4i toggles tdiv after tck rising, c2 c2lag later, c4q tdiv after tck falling
Vc4i c4i_src 0 pulse({vdd} 0 {195p+tdiv} 10p 10p 115p 250p)
Vc4ib c4ib_src 0 pulse(0 {vdd} {195p+tdiv} 10p 10p 115p 250p)
Vc4q c4q_src 0 pulse({vdd} 0 {257.5p+tdiv} 10p 10p 115p 250p)
Vc4qb c4qb_src 0 pulse(0 {vdd} {257.5p+tdiv} 10p 10p 115p 250p)
Vc2 c2_src 0 pulse({vdd} 0 {195p+tdiv+c2lag} 10p 10p 240p 500p)
Vc2b c2b_src 0 pulse(0 {vdd} {195p+tdiv+c2lag} 10p 10p 240p 500p)
Xc4i c4i_src c4i vdd_bench 0 bench_div_inv
Xc4ib c4ib_src c4ib vdd_bench 0 bench_div_inv
Xc4q c4q_src c4q vdd_bench 0 bench_div_inv
Xc4qb c4qb_src c4qb vdd_bench 0 bench_div_inv
Xc2 c2_src c2 vdd_bench 0 bench_div_inv
Xc2b c2b_src c2b vdd_bench 0 bench_div_inv
* rest of each divider output load, to about 15 fF
Cc4i_div c4i 0 {14f*cfac}
Cc4ib_div c4ib 0 {13f*cfac}
Cc4q_div c4q 0 {14f*cfac}
Cc4qb_div c4qb 0 {14f*cfac}
Cc2_div c2 0 {9f*cfac}
Cc2b_div c2b 0 {12f*cfac}

* tx_data, changed at c2 falling edges, word m captured at the c2 rising edge near 200 ps + tdiv + c2lag + 500 ps m
* each source holds the complement, which its bench inverter restores
Vdata_0 data_src_0 0 pwl(0 0 445p 0 455p {vdd} 945p {vdd} 955p {vdd} 1445p {vdd} 1455p 0 1945p 0 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p {vdd} 3445p {vdd} 3455p 0 3945p 0 3955p {vdd} 4445p {vdd} 4455p 0 4945p 0 4955p {vdd} 5445p {vdd} 5455p 0) td={tdiv+c2lag}
Vdata_1 data_src_1 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p 0 1445p 0 1455p 0 1945p 0 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p 0 3445p 0 3455p {vdd} 3945p {vdd} 3955p {vdd} 4445p {vdd} 4455p {vdd} 4945p {vdd} 4955p 0 5445p 0 5455p 0) td={tdiv+c2lag}
Vdata_2 data_src_2 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p {vdd} 1445p {vdd} 1455p {vdd} 1945p {vdd} 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p 0 3445p 0 3455p 0 3945p 0 3955p 0 4445p 0 4455p {vdd} 4945p {vdd} 4955p {vdd} 5445p {vdd} 5455p 0) td={tdiv+c2lag}
Vdata_3 data_src_3 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p 0 1445p 0 1455p {vdd} 1945p {vdd} 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p {vdd} 3445p {vdd} 3455p 0 3945p 0 3955p 0 4445p 0 4455p 0 4945p 0 4955p {vdd} 5445p {vdd} 5455p {vdd}) td={tdiv+c2lag}
Vdata_4 data_src_4 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p {vdd} 1445p {vdd} 1455p 0 1945p 0 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p 0 3445p 0 3455p {vdd} 3945p {vdd} 3955p 0 4445p 0 4455p {vdd} 4945p {vdd} 4955p {vdd} 5445p {vdd} 5455p {vdd}) td={tdiv+c2lag}
Vdata_5 data_src_5 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p 0 1445p 0 1455p {vdd} 1945p {vdd} 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p {vdd} 3445p {vdd} 3455p {vdd} 3945p {vdd} 3955p 0 4445p 0 4455p 0 4945p 0 4955p {vdd} 5445p {vdd} 5455p 0) td={tdiv+c2lag}
Vdata_6 data_src_6 0 pwl(0 {vdd} 445p {vdd} 455p {vdd} 945p {vdd} 955p {vdd} 1445p {vdd} 1455p 0 1945p 0 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p {vdd} 3445p {vdd} 3455p {vdd} 3945p {vdd} 3955p {vdd} 4445p {vdd} 4455p 0 4945p 0 4955p 0 5445p 0 5455p 0) td={tdiv+c2lag}
Vdata_7 data_src_7 0 pwl(0 {vdd} 445p {vdd} 455p 0 945p 0 955p 0 1445p 0 1455p {vdd} 1945p {vdd} 1955p 0 2445p 0 2455p {vdd} 2945p {vdd} 2955p 0 3445p 0 3455p 0 3945p 0 3955p {vdd} 4445p {vdd} 4455p {vdd} 4945p {vdd} 4955p {vdd} 5445p {vdd} 5455p 0) td={tdiv+c2lag}
Xdata_0 data_src_0 tx_data_0 vdd_bench 0 bench_inv
Xdata_1 data_src_1 tx_data_1 vdd_bench 0 bench_inv
Xdata_2 data_src_2 tx_data_2 vdd_bench 0 bench_inv
Xdata_3 data_src_3 tx_data_3 vdd_bench 0 bench_inv
Xdata_4 data_src_4 tx_data_4 vdd_bench 0 bench_inv
Xdata_5 data_src_5 tx_data_5 vdd_bench 0 bench_inv
Xdata_6 data_src_6 tx_data_6 vdd_bench 0 bench_inv
Xdata_7 data_src_7 tx_data_7 vdd_bench 0 bench_inv

* write path
Xser tx_data_0 tx_data_1 tx_data_2 tx_data_3 tx_data_4 tx_data_5 tx_data_6 tx_data_7 c4i c4ib c4q c4qb c2 c2b tck tckb sa sb vdd_ser 0 ser_8to2
Xmux sa sb tck tckb dout vdd_mux 0 tx_mux
Ren vdd_bench drv_en 1k
Xdrv dout drv_en pad vdd_drv 0 pod_driver

* pad and the bench DRAM receiver
Cpad pad 0 {200f*cfac}
Rterm pad vdd_term 60

.control
set noaskquit
compose expected values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 1 1 0 0 1 0 1 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 1 0 1 0 0 1 1 0 1 1 0 0 0 1 0 0 1 1 1 1 0 0 1 0 0 1 0 1 1 0 0 1 0 0 0 0 1 0 1 1 1 0 0 1 1 1
let ui = 62.5e-12
let period = 125e-12
let words = 12
let bits = 8*words
let stop_time = 6.6e-9

* transitions expected between the first and the last bit centre
let transitions = 0
let i = 1
while i < bits
  if expected[i] <> expected[i - 1]
    let transitions = transitions + 1
  end
  let i = i + 1
end

let total_bits = 0
let total_errors = 0
let worst_settle = 1
let worst_deselect = 1
let worst_latch_hold = 1

* each crossing scan ends on its first failed measure, which is expected
* cases: tdiv 10 ps, tdiv 25 ps, and tdiv 25 ps with c2 50 ps behind c4i as a flop-based tx_div gives
let case = 0
while case < 3
  if case = 0
    alterparam tdiv = 10p
    alterparam c2lag = 0p
  end
  if case = 1
    alterparam tdiv = 25p
  end
  if case = 2
    alterparam c2lag = 50p
  end
  reset
  tran 1p 6.6n 0 1p
  let failed = 0
  let end_time = time[length(time) - 1]
  if end_time < stop_time - 1e-12
    let failed = failed + 1
  end
  let vsupply = mean(v(vdd_bench))
  let vmid = vsupply/2
  let vref = 0.7*vsupply
  echo
  echo "case $&case"

  * clock reference and divider delays
  let tck_rise = -1
  let tck_fall = -1
  let c4i_rise = -1
  let c4q_rise = -1
  let c2_rise = -1
  meas tran tck_rise when v(tck)=$&vmid rise=2
  meas tran tck_fall when v(tck)=$&vmid fall=2
  meas tran c4i_rise when v(c4i)=$&vmid rise=1
  meas tran c4q_rise when v(c4q)=$&vmid rise=1
  meas tran c2_rise when v(c2)=$&vmid rise=1
  if tck_rise < 0 | tck_fall < 0 | c4i_rise < 0 | c4q_rise < 0 | c2_rise < 0
    let failed = failed + 1
  end
  let c4i_delay_ps = (c4i_rise - tck_rise)*1e12
  let c4q_delay_ps = (c4q_rise - tck_fall)*1e12
  let c2_delay_ps = (c2_rise - tck_rise)*1e12
  echo "c4i_delay_ps = $&c4i_delay_ps"
  echo "c4q_delay_ps = $&c4q_delay_ps"
  echo "c2_delay_ps = $&c2_delay_ps"
  let lo10 = 0.1*vsupply
  let hi90 = 0.9*vsupply
  let tck_edge = -1
  let c2_edge = -1
  meas tran tck_edge trig v(tck) val=$&lo10 rise=3 targ v(tck) val=$&hi90 rise=3
  meas tran c2_edge trig v(c2) val=$&lo10 rise=3 targ v(c2) val=$&hi90 rise=3
  if tck_edge < 0 | c2_edge < 0
    let failed = failed + 1
  end
  let tck_edge_ps = tck_edge*1e12
  let c2_edge_ps = c2_edge*1e12
  echo "tck_edge_ps = $&tck_edge_ps"
  echo "c2_edge_ps = $&c2_edge_ps"
  let first_word = tck_rise + 250e-12
  let last_word_end = first_word + 500e-12*words

  * sa must settle before tck rises (tx_mux selects it) and hold until tck falls, sb the opposite
  let sa_settle = 1
  let sa_deselect = 1
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(sa)=$&vmid cross=$&k from=$&first_word to=$&last_word_end
    if t >= 0
      let settle = tck_rise + period*ceil((t - tck_rise)/period) - t
      let deselect = t - tck_fall - period*floor((t - tck_fall)/period)
      if settle < sa_settle
        let sa_settle = settle
      end
      if deselect < sa_deselect
        let sa_deselect = deselect
      end
    end
    let k = k + 1
  end
  let sb_settle = 1
  let sb_deselect = 1
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(sb)=$&vmid cross=$&k from=$&first_word to=$&last_word_end
    if t >= 0
      let settle = tck_fall + period*ceil((t - tck_fall)/period) - t
      let deselect = t - tck_rise - period*floor((t - tck_rise)/period)
      if settle < sb_settle
        let sb_settle = settle
      end
      if deselect < sb_deselect
        let sb_deselect = deselect
      end
    end
    let k = k + 1
  end

  * latch inputs may move only after their latch closes
  let even_hold = 1
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(xser.even)=$&vmid cross=$&k from=$&first_word to=$&last_word_end
    if t >= 0
      let hold = t - tck_rise - period*floor((t - tck_rise)/period)
      if hold < even_hold
        let even_hold = hold
      end
    end
    let k = k + 1
  end
  let odd_hold = 1
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(xser.odd)=$&vmid cross=$&k from=$&first_word to=$&last_word_end
    if t >= 0
      let hold = t - tck_fall - period*floor((t - tck_fall)/period)
      if hold < odd_hold
        let odd_hold = hold
      end
    end
    let k = k + 1
  end
  let sa_settle_ps = sa_settle*1e12
  let sb_settle_ps = sb_settle*1e12
  let sa_deselect_ps = sa_deselect*1e12
  let sb_deselect_ps = sb_deselect*1e12
  let latch_a_hold_ps = even_hold*1e12
  let latch_b_hold_ps = odd_hold*1e12
  echo "sa_settle_before_select_ps = $&sa_settle_ps"
  echo "sb_settle_before_select_ps = $&sb_settle_ps"
  echo "sa_stable_after_deselect_ps = $&sa_deselect_ps"
  echo "sb_stable_after_deselect_ps = $&sb_deselect_ps"
  echo "latch_a_hold_ps = $&latch_a_hold_ps"
  echo "latch_b_hold_ps = $&latch_b_hold_ps"
  if sa_settle < worst_settle
    let worst_settle = sa_settle
  end
  if sb_settle < worst_settle
    let worst_settle = sb_settle
  end
  if sa_deselect < worst_deselect
    let worst_deselect = sa_deselect
  end
  if sb_deselect < worst_deselect
    let worst_deselect = sb_deselect
  end
  if even_hold < worst_latch_hold
    let worst_latch_hold = even_hold
  end
  if odd_hold < worst_latch_hold
    let worst_latch_hold = odd_hold
  end

  * pad crossings against the tck grid, folded into one UI starting 20 ps after each edge
  let count = 0
  let phase_sum = 0
  let phase_min = 1
  let phase_max = -1
  let scan_from = first_word + 20e-12
  let scan_to = last_word_end + 20e-12
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(pad)=$&vref cross=$&k from=$&scan_from to=$&scan_to
    if t >= 0
      let phase = t - tck_rise - 20e-12 - ui*floor((t - tck_rise - 20e-12)/ui) + 20e-12
      let phase_sum = phase_sum + phase
      if phase < phase_min
        let phase_min = phase
      end
      if phase > phase_max
        let phase_max = phase
      end
      let count = count + 1
    end
    let k = k + 1
  end
  if count < 1
    let failed = failed + 1
    let count = 1
  end
  let clock_to_pad = phase_sum/count
  let clock_to_pad_ps = clock_to_pad*1e12
  let crossing_spread_ps = (phase_max - phase_min)*1e12
  echo "clock_to_pad_ps = $&clock_to_pad_ps"
  echo "crossing_spread_ps = $&crossing_spread_ps"

  * crossings between the first and last bit centre, to catch glitches
  let first_centre = first_word + clock_to_pad + ui/2
  let last_centre = first_centre + ui*(bits - 1)
  let pad_crossings = 0
  let k = 1
  let t = 0
  while t >= 0
    let t = -1
    meas tran t when v(pad)=$&vref cross=$&k from=$&first_centre to=$&last_centre
    if t >= 0
      let pad_crossings = pad_crossings + 1
    end
    let k = k + 1
  end
  echo "pad_crossings = $&pad_crossings"
  echo "expected_crossings = $&transitions"

  * pad edges: word 4 rises from a 0, word 5 falls after eight 1s
  let word4 = first_word + 4*500e-12
  let word5 = first_word + 5*500e-12
  let vlow_at = word5 + 7.5*ui
  let vhigh = -1
  let vlow = -1
  meas tran vhigh find v(pad) at=$&word5
  meas tran vlow find v(pad) at=$&vlow_at
  let p10 = vlow + 0.1*(vhigh - vlow)
  let p90 = vlow + 0.9*(vhigh - vlow)
  let pad_rise = -1
  let pad_fall = -1
  meas tran pad_rise trig v(pad) val=$&p10 rise=1 from=$&word4 targ v(pad) val=$&p90 rise=1 from=$&word4
  meas tran pad_fall trig v(pad) val=$&p90 fall=1 from=$&word5 targ v(pad) val=$&p10 fall=1 from=$&word5
  if vhigh < 0 | vlow < 0 | pad_rise < 0 | pad_fall < 0
    let failed = failed + 1
  end
  let pad_rise_ps = pad_rise*1e12
  let pad_fall_ps = pad_fall*1e12
  echo "pad_high_v = $&vhigh"
  echo "pad_low_v = $&vlow"
  echo "pad_rise_10_90_ps = $&pad_rise_ps"
  echo "pad_fall_10_90_ps = $&pad_fall_ps"

  * bit 0 of a word leaves on the second tck rising edge after the one that captured it
  * bits at their centres: word m bit j at first_word + 500 ps m + 62.5 ps j + clock_to_pad + ui/2
  let errors = 0
  let high_margin = 1
  let low_margin = 1
  let m = 0
  while m < words
    let j = 0
    let got = vector(8)
    let sent = vector(8)
    while j < 8
      let centre = first_word + 500e-12*m + ui*j + clock_to_pad + ui/2
      let vbit = -1
      meas tran vbit find v(pad) at=$&centre
      if vbit < 0
        let failed = failed + 1
      end
      let sent[j] = expected[8*m + j]
      if vbit > vref
        let got[j] = 1
        if vbit - vref < high_margin
          let high_margin = vbit - vref
        end
      else
        let got[j] = 0
        if vref - vbit < low_margin
          let low_margin = vref - vbit
        end
      end
      if got[j] <> sent[j]
        let errors = errors + 1
      end
      let j = j + 1
    end
    let s0 = sent[0]
    let s1 = sent[1]
    let s2 = sent[2]
    let s3 = sent[3]
    let s4 = sent[4]
    let s5 = sent[5]
    let s6 = sent[6]
    let s7 = sent[7]
    let g0 = got[0]
    let g1 = got[1]
    let g2 = got[2]
    let g3 = got[3]
    let g4 = got[4]
    let g5 = got[5]
    let g6 = got[6]
    let g7 = got[7]
    echo "word $&m tx_data_0..7 $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 pad $&g0 $&g1 $&g2 $&g3 $&g4 $&g5 $&g6 $&g7"
    let m = m + 1
  end
  if pad_crossings <> transitions
    let errors = errors + 1
  end
  if failed > 0
    let errors = errors + bits
  end
  let high_margin_mv = high_margin*1e3
  let low_margin_mv = low_margin*1e3
  echo "failed_measures = $&failed"
  echo "bit_errors = $&errors"
  echo "high_margin_mv = $&high_margin_mv"
  echo "low_margin_mv = $&low_margin_mv"
  let total_bits = total_bits + bits
  let total_errors = total_errors + errors

  * power over the 12 words
  let iser = 0
  let imux = 0
  let idrv = 0
  let iterm = 0
  meas tran iser avg i(vser) from=$&first_word to=$&last_word_end
  meas tran imux avg i(vmux) from=$&first_word to=$&last_word_end
  meas tran idrv avg i(vdrv) from=$&first_word to=$&last_word_end
  meas tran iterm avg i(vterm) from=$&first_word to=$&last_word_end
  let ser_power_uw = -iser*vsupply*1e6
  let mux_power_uw = -imux*vsupply*1e6
  let driver_power_uw = -idrv*vsupply*1e6
  let term_power_uw = -iterm*vsupply*1e6
  echo "ser_power_uw = $&ser_power_uw"
  echo "mux_power_uw = $&mux_power_uw"
  echo "driver_power_uw = $&driver_power_uw"
  echo "term_power_uw = $&term_power_uw"
  let case = case + 1
end

let worst_settle_ps = worst_settle*1e12
let worst_deselect_ps = worst_deselect*1e12
let worst_latch_hold_ps = worst_latch_hold*1e12
echo
echo "all cases"
echo "write_bits = $&total_bits"
echo "write_errors = $&total_errors"
echo "latch_settle_before_select_ps = $&worst_settle_ps"
echo "latch_stable_after_deselect_ps = $&worst_deselect_ps"
echo "latch_input_hold_ps = $&worst_latch_hold_ps"
.endc

.end
