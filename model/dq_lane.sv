`timescale 1ps/1fs

module dq_lane #(
  parameter real JITTER_PS_RMS = 0.6,
  parameter real NOISE_MV_RMS = 2.0,
  parameter longint SEED = 1,
  parameter bit SHADOW = 1'b0,
  parameter int SHADOW_INTERVAL = 1024
) (
  input  int          lane,
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic [1:0]  dram_pattern,
  input  logic [62:0] dly_therm,
  input  logic [6:0]  hi_code,
  input  logic [6:0]  lo_code,
  input  logic [23:0] trim,
  input  logic        cal_en,
  input  logic [1:0]  dfe_force,
  input  logic        term_en,
  input  logic        div_rst_n,
  input  real         temp_c,
  input  real         vdd_v,
  input  real         phase_ps,
  input  real         strobe_step_scale,
  input  real         offset_e_hi_mv,
  input  real         offset_e_lo_mv,
  input  real         offset_o_hi_mv,
  input  real         offset_o_lo_mv,
  input  logic [1:0]  lane_fault,
  output logic        rx_clk2g,
  output logic [7:0]  rx_data,
  input  logic [31:0] rd_word,
  input  logic        rd_valid,
  input  logic        check_enable,
  input  logic        probe_active,
  input  logic        idle_gap
);

  /* verilator no_inline_module */

  localparam int MAX_LATENCY_BITS = 1024;
  localparam int LOCK_WORDS = 4;
  localparam int LOCK_GIVE_UP_WORDS = 256;

  channel::lane_channel pad;
  dram::dram_bit dram_side;
  ref_dac::dac_output dac_hi, dac_lo;
  sampler::charge_steering_sampler samplers [4];
  noise::random_stream stream;
  logic [6:0] neighbour_1, neighbour_2;
  bit ready = 0;

  // counts read by dq_model once a word clock
  longint user_words, user_errors, probe_words, probe_errors, skipped_words, shadow_bits;
  bit lock_failed;
  real worst_left_ps, worst_right_ps, worst_margin_ps;
  real worst_left_at_ps = -1.0, worst_right_at_ps = -1.0;

  // setup
  int trace_fd = 0;
  int trace_lane;
  int shadow_every;

  initial begin
    string trace_name;
    user_words = 0; user_errors = 0; probe_words = 0; probe_errors = 0; skipped_words = 0;
    lock_failed = 0;
    worst_left_ps = params::ui_ps;
    worst_right_ps = params::ui_ps;
    worst_margin_ps = params::ui_ps;
    shadow_bits = 0;
    rx_clk2g = 1'b0;
    rx_data = '0;
    #1;
    if (!(phase_ps >= -1000.0 && phase_ps <= 1000.0)) $fatal(1, "dq_model: lane %0d data phase %g ps is outside -1000..1000 ps", lane, phase_ps);
    if (!(channel::lane_shift_v[lane] >= -0.3 && channel::lane_shift_v[lane] <= 0.3)) $fatal(1, "dq_model: lane %0d level shift %g V is outside -0.3..0.3 V", lane, channel::lane_shift_v[lane]);
    pad = new(phase_ps, channel::lane_shift_v[lane]);
    dram_side = new(lane, 64'(SEED));
    dram_side.clock(2'd3);
    dram_side.clock(2'd3);
    dac_hi = new(hi_code);
    dac_lo = new(lo_code);
    samplers[0] = new(offset_e_hi_mv, NOISE_MV_RMS);
    samplers[1] = new(offset_e_lo_mv, NOISE_MV_RMS);
    samplers[2] = new(offset_o_hi_mv, NOISE_MV_RMS);
    samplers[3] = new(offset_o_lo_mv, NOISE_MV_RMS);
    stream = new(64'(SEED) * 64'd7919 + 64'(lane));
    neighbour_1 = 7'((lane * 5 + 'h15) % 127 + 1);
    neighbour_2 = 7'((lane * 11 + 'h4B) % 127 + 1);
    if (!$value$plusargs("trace_lane=%d", trace_lane)) trace_lane = 0;
    if (!$value$plusargs("shadow_every=%d", shadow_every)) shadow_every = 1;
    if (shadow_every < 1) $fatal(1, "dq_model: +shadow_every=%0d is not a positive count", shadow_every);
    if (lane == trace_lane && $value$plusargs("trace=%s", trace_name)) begin
      trace_fd = $fopen(trace_name, "w");
      if (trace_fd == 0) $fatal(1, "dq_model: cannot write the trace file %s", trace_name);
      $fdisplay(trace_fd, "# time_ns temp_c vdd_v delay_code strobe_ps left_edge_ps right_edge_ps");
    end
    ready = 1;
  end

  // the pad grid runs ahead of the latest instant asked for
  function automatic void fill_to(real t_ps);
    longint wanted = pad.needed(t_ps + params::ui_ps + params::aperture_ps);
    while (pad.newest < wanted) begin
      neighbour_1 = dq_logic_pkg::prbs7_next(neighbour_1);
      neighbour_2 = dq_logic_pkg::prbs7_next(neighbour_2);
      pad.push(dram_side.bit_at(pad.newest + 1), neighbour_1[0], neighbour_2[0]);
    end
  endfunction

  // ref_dac
  always @(hi_code) if (ready) dac_hi.set(hi_code, $realtime, vdd_v);
  always @(lo_code) if (ready) dac_lo.set(lo_code, $realtime, vdd_v);

  // shadow samplers
  int left_fail = 64, right_fail = 64;
  int run_left_fail = 64, run_right_fail = 64;
  int interval_bits = 0;
  real strobe_sum = 0.0;
  int strobe_count = 0;

  function automatic bit shadow_correct(real t_ps, real threshold, real noise_v, bit truth);
    real past_mv = (pad.seen(t_ps, vdd_v) + noise_v - threshold) * 1000.0;
    return truth ? past_mv >= params::sensitivity_mv : past_mv <= -params::sensitivity_mv;
  endfunction

  // the same edge, noise and thresholds swept in phase over the stored bits; an input inside the
  // sensitivity counts as an error here, since the real sampler may decide it either way
  function automatic void shadow(real t_ps, longint n, real threshold_hi, real threshold_lo, real noise_hi, real noise_lo);
    real step = params::ui_ps / channel::GRID;
    bit truth = dram_side.bit_at(n);
    bit previous = dram_side.bit_at(n - 1);
    real threshold = previous ? threshold_hi : threshold_lo;
    real noise_v = previous ? noise_hi : noise_lo;

    // a lane that writes no trace needs only the offsets that can still lower its worst of the run
    int right_limit = (trace_fd == 0 && run_right_fail < right_fail) ? run_right_fail : right_fail;
    int left_limit = (trace_fd == 0 && run_left_fail < left_fail) ? run_left_fail : left_fail;

    if (!shadow_correct(t_ps, threshold, noise_v, truth)) begin
      left_fail = 0;
      right_fail = 0;
    end
    for (int i = 1; i < right_limit && i < right_fail; i++)
      if (!shadow_correct(t_ps + i * step, threshold, noise_v, truth)) begin
        right_fail = i;
        break;
      end
    for (int i = 1; i < left_limit && i < left_fail; i++)
      if (!shadow_correct(t_ps - i * step, threshold, noise_v, truth)) begin
        left_fail = i;
        break;
      end
    shadow_bits++;
    interval_bits++;

    if (interval_bits == SHADOW_INTERVAL) begin
      real left_ps = (left_fail - 0.5) * step;
      real right_ps = (right_fail - 0.5) * step;
      if (left_ps < worst_left_ps) begin
        worst_left_ps = left_ps;
        worst_left_at_ps = $realtime;
      end
      if (right_ps < worst_right_ps) begin
        worst_right_ps = right_ps;
        worst_right_at_ps = $realtime;
      end
      worst_margin_ps = (worst_left_ps < worst_right_ps) ? worst_left_ps : worst_right_ps;
      if (left_fail < run_left_fail) run_left_fail = left_fail;
      if (right_fail < run_right_fail) run_right_fail = right_fail;
      if (trace_fd != 0 && strobe_count > 0) begin
        real strobe = strobe_sum / strobe_count;
        $fdisplay(trace_fd, "%0.3f %0.3f %0.5f %0d %0.3f %0.3f %0.3f", $realtime / 1000.0, temp_c, vdd_v,
                  clock_path::thermometer_code(dly_therm), strobe, strobe - left_ps, strobe + right_ps);
      end
      left_fail = 64;
      right_fail = 64;
      interval_bits = 0;
      strobe_sum = 0.0;
      strobe_count = 0;
    end
  endfunction

  // samplers and DFE
  bit last_bit = 1'b0;
  bit locked = 0;
  int shadow_turn = 0;

  function automatic bit sample(int phase, real t_ps);
    real vdd = vdd_v;
    real input_v, hi_ref, lo_ref, threshold_hi, threshold_lo, noise_hi, noise_lo;
    bit from_hi, from_lo, decided;
    int trim_hi = sampler::signed_trim(trim[(2 * phase) * 6 +: 6]);
    int trim_lo = sampler::signed_trim(trim[(2 * phase + 1) * 6 +: 6]);

    fill_to(t_ps);
    input_v = term_en ? pad.seen(t_ps, vdd) : vdd;
    hi_ref = dac_hi.volts(t_ps, vdd);
    lo_ref = dac_lo.volts(t_ps, vdd);
    threshold_hi = samplers[2 * phase].threshold_v(hi_ref, trim_hi, temp_c);
    threshold_lo = samplers[2 * phase + 1].threshold_v(lo_ref, trim_lo, temp_c);
    noise_hi = stream.gaussian(samplers[2 * phase].noise_mv) / 1000.0;
    noise_lo = stream.gaussian(samplers[2 * phase + 1].noise_mv) / 1000.0;
    from_hi = samplers[2 * phase].decide(cal_en ? hi_ref : input_v, threshold_hi, noise_hi, stream);
    from_lo = samplers[2 * phase + 1].decide(cal_en ? lo_ref : input_v, threshold_lo, noise_lo, stream);
    decided = sampler::dfe_select(last_bit, from_hi, from_lo, dfe_force);
    if (lane_fault == 2'd1) decided = 1'b0;
    if (lane_fault == 2'd2) decided = 1'b1;
    last_bit = decided;

    if (SHADOW && locked && check_enable && !probe_active && !idle_gap && !cal_en && dfe_force == 2'd0 && term_en) begin
      longint n = longint'($floor((t_ps - phase_ps - channel::peak_ps) / params::ui_ps + 0.5));
      if (dram_side.kind_at(n) == dram::USER && dram_side.kind_at(n - 1) == dram::USER) begin
        if (phase == 0) begin
          strobe_sum += t_ps - (n * params::ui_ps + phase_ps);
          strobe_count++;
        end
        shadow_turn = (shadow_turn + 1) % shadow_every;
        if (shadow_turn == 0) shadow(t_ps, n, threshold_hi, threshold_lo, noise_hi, noise_lo);
      end
    end
    return decided;
  endfunction

  // clock path, sampling and 1:8 demux
  // ck0 edge k follows forwarded-clock crossing k; the divider counts ck0 edges from div_rst_n release
  longint edge_count = 0;
  int divider_count = 0;
  real last_sample_ps = -1.0e9;
  logic [7:0] collected = '0;

  task automatic sample_edge();
    int code = clock_path::thermometer_code(dly_therm);
    real edge_ps = edge_count * params::period_ps() + clock_path::strobe_ps(code, temp_c, vdd_v, strobe_step_scale);
    real even_ps, odd_ps;
    even_ps = edge_ps + stream.gaussian(JITTER_PS_RMS);
    odd_ps = edge_ps + clock_path::odd_after_even_ps(code) + stream.gaussian(JITTER_PS_RMS);
    if (even_ps <= last_sample_ps) $fatal(1, "dq_model: lane %0d ck0 edge %0d at %0.3f ps comes before the previous sample", lane, edge_count, even_ps);
    if (odd_ps <= even_ps) $fatal(1, "dq_model: lane %0d ck180 edge %0d comes before its ck0 sample", lane, edge_count);
    collected[2 * divider_count] = sample(0, even_ps);
    collected[2 * divider_count + 1] = sample(1, odd_ps);
    last_sample_ps = odd_ps;
    if (div_rst_n) divider_count = (divider_count + 1) % 4;
    edge_count++;
  endtask

  // The lane wakes only on the ck0 edges that move rx_clk2g and samples the next edge as well, which
  // quarters the scheduler's work. That edge sees the logic's outputs up to 125 ps early.
  function automatic real next_edge_ps();
    return edge_count * params::period_ps() + clock_path::strobe_ps(clock_path::thermometer_code(dly_therm), temp_c, vdd_v, strobe_step_scale);
  endfunction

  initial begin
    bit started;
    real next_ps;
    started = 0;
    wait (ready);
    next_ps = next_edge_ps();
    forever begin
      if (next_ps <= $realtime) $fatal(1, "dq_model: lane %0d ck0 edge %0d at %0.3f ps comes before the previous one", lane, edge_count, next_ps);
      #(next_ps - $realtime);

      if (!div_rst_n) begin
        divider_count = 0;
        started = 0;
        rx_clk2g = 1'b0;
      end else begin
        if (divider_count == 0 && started && lane_fault != 2'd3) begin
          rx_data = collected;
          rx_clk2g = 1'b0;
        end
        if (divider_count == 2 && lane_fault != 2'd3) rx_clk2g = 1'b1;
        started = 1;
      end

      sample_edge();
      if (div_rst_n && divider_count % 2 == 1) sample_edge();
      next_ps = next_edge_ps();
    end
  end

  // DRAM and delivered-word checker
  longint latency_bits = -1;
  int agreeing = 0;
  int tried = 0;

  function automatic bit word_matches(longint start, logic [31:0] word);
    if (start < 0 || start + 31 >= dram_side.words * 32 || start < dram_side.words * 32 - dram::KEPT) return 0;
    for (int j = 0; j < 32; j++)
      if (dram_side.kind_at(start + j) != dram::USER || dram_side.bit_at(start + j) != word[j]) return 0;
    return 1;
  endfunction

  function automatic int errors_in(longint start, logic [31:0] word);
    int errors = 0;
    for (int j = 0; j < 32; j++) errors += int'(dram_side.bit_at(start + j) != word[j]);
    return errors;
  endfunction

  function automatic bit all_user(longint start);
    for (int j = 0; j < 32; j++) if (dram_side.kind_at(start + j) != dram::USER) return 0;
    return 1;
  endfunction

  // the latency is found on LOCK_WORDS user words in a row after align and is then fixed, so a slip counts as errors
  function automatic void check(longint edge_index);
    if (!locked) begin
      if (!(check_enable && !probe_active && !idle_gap)) return;
      if (latency_bits >= 0 && word_matches(edge_index * 32 - latency_bits, rd_word)) begin
        agreeing++;
      end else begin
        latency_bits = -1;
        agreeing = 0;
        for (int candidate = 0; candidate < MAX_LATENCY_BITS; candidate++)
          if (word_matches(edge_index * 32 - candidate, rd_word)) begin
            latency_bits = candidate;
            agreeing = 1;
            break;
          end
      end
      tried++;
      if (agreeing >= LOCK_WORDS) begin
        locked = 1;
      end else if (tried >= LOCK_GIVE_UP_WORDS) begin
        locked = 1;
        lock_failed = 1;
        $display("dq_model: lane %0d delivered no %0d user words in a row that match the data sent; every later word counts 32 errors", lane, LOCK_WORDS);
      end
      return;
    end

    if (lock_failed) begin
      if (probe_active) probe_words++;
      else if (!idle_gap) begin
        user_words++;
        user_errors += 32;
      end else skipped_words++;
    end else begin
      longint start = edge_index * 32 - latency_bits;
      if (probe_active) begin
        probe_words++;
        probe_errors += errors_in(start, rd_word);
      end else if (!idle_gap && all_user(start)) begin
        user_words++;
        user_errors += errors_in(start, rd_word);
      end else begin
        skipped_words++;
      end
    end
  endfunction

  always @(posedge word_clk) if (ready) begin
    dram_side.clock(dram_pattern);
    if (rd_valid) check(longint'($floor($realtime / params::word_ps() + 0.5)));
  end

  // assertions
  logic [62:0] last_therm = '0;
  int cycles_out_of_reset = 0;

  always @(negedge word_clk) begin
    cycles_out_of_reset = rst_n ? cycles_out_of_reset + 1 : 0;
    if (cycles_out_of_reset > 2) begin
      if (!clock_path::is_thermometer(dly_therm))
        $fatal(1, "dq_model: lane %0d dly_therm %h is not a thermometer code", lane, dly_therm);
      if ($countones(dly_therm ^ last_therm) > 1)
        $fatal(1, "dq_model: lane %0d dly_therm moved %0d units in one word_clk cycle (%0d to %0d)", lane,
               $countones(dly_therm ^ last_therm), $countones(last_therm), $countones(dly_therm));
      if (dfe_force == 2'd3) $fatal(1, "dq_model: lane %0d dfe_force is 3, outside 0..2", lane);
      if ($isunknown({dly_therm, hi_code, lo_code, trim, cal_en, dfe_force, term_en, div_rst_n, rd_valid}))
        $fatal(1, "dq_model: lane %0d has an unknown logic output after reset", lane);
    end
    last_therm = dly_therm;
  end

endmodule
