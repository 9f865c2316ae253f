`timescale 1ps/1fs

module unit_tb;

  string check;

  task automatic channel_sums();
    bit dq[] = '{0, 1, 1, 0, 1, 0, 0, 0};
    bit n1[] = new[64];
    bit n2[] = new[64];
    real times [6] = '{150.0, 212.0, 275.0, 337.0, 400.0, 460.0};
    channel::lane_channel lane = new(0.0);
    channel::lane_channel raised = new(0.0, 0.05);
    foreach (n1[i]) n1[i] = (i == 3);
    foreach (n2[i]) n2[i] = 1'b0;

    // direct sum, dq launched from 0 with ones before it
    foreach (times[i])
      $display("direct_%0d = %.6f", $rtoi(times[i]), channel::pad_volts(dq, n1, n2, 0.0, times[i], params::vdd_v));
    $display("direct_scaled = %.6f", channel::pad_volts(dq, n1, n2, 0.0, 212.0, 1.1 * params::vdd_v));

    // the lane grid on the same bits
    for (int n = -channel::HISTORY; n < 16; n++) begin
      lane.push(n < 0 ? 1'b1 : (n < dq.size() ? dq[n] : 1'b0), n >= 0 && n < n1.size() ? n1[n] : 1'b0, 1'b0);
      raised.push(n < 0 ? 1'b1 : (n < dq.size() ? dq[n] : 1'b0), n >= 0 && n < n1.size() ? n1[n] : 1'b0, 1'b0);
    end
    foreach (times[i])
      $display("grid_%0d = %.6f", $rtoi(times[i]), lane.seen(times[i], params::vdd_v));
    $display("raised_212 = %.6f", raised.seen(212.0, params::vdd_v));
    $display("raised_scaled_212 = %.6f", raised.seen(212.0, 1.1 * params::vdd_v));
  endtask

  task automatic strobe_formula();
    $display("strobe_code0 = %.6f", clock_path::strobe_ps(0, params::temp_c, params::vdd_v, 1.0));
    $display("strobe_code10 = %.6f", clock_path::strobe_ps(10, params::temp_c, params::vdd_v, 1.0));
    $display("strobe_code10_scaled = %.6f", clock_path::strobe_ps(10, params::temp_c, params::vdd_v, 2.0));
    $display("strobe_code10_hot = %.6f", clock_path::strobe_ps(10, params::temp_c + 50.0, params::vdd_v, 1.0));
    $display("strobe_code10_low = %.6f", clock_path::strobe_ps(10, params::temp_c, params::vdd_v - 0.035, 1.0));
    $display("odd_after_even_code10 = %.6f", clock_path::odd_after_even_ps(10));
    $display("thermometer_5 = %0d", clock_path::thermometer_code(63'h1F));
    $display("thermometer_ok = %0d", clock_path::is_thermometer(63'h1F));
    $display("thermometer_gap = %0d", clock_path::is_thermometer(63'h1B));
  endtask

  task automatic trim_interpolation();
    $display("signed_trim_100101 = %0d", sampler::signed_trim(6'b100101));
    $display("signed_trim_000101 = %0d", sampler::signed_trim(6'b000101));
    $display("trim_s10_at_first = %.6f", sampler::trim_shift_mv(10, params::trim_vcm_v[0], params::temp_c));
    $display("trim_s10_between = %.6f", sampler::trim_shift_mv(10, 0.25 * params::trim_vcm_v[0] + 0.75 * params::trim_vcm_v[1], params::temp_c));
    $display("trim_s10_above = %.6f", sampler::trim_shift_mv(10, params::trim_vcm_v[2] + 0.05, params::temp_c));
    $display("trim_sm20_at_last = %.6f", sampler::trim_shift_mv(-20, params::trim_vcm_v[2], params::temp_c));
    $display("trim_s10_hot = %.6f", sampler::trim_shift_mv(10, params::trim_vcm_v[0], params::temp_c + 40.0));
  endtask

  task automatic dfe_select();
    for (int force_mode = 0; force_mode < 3; force_mode++)
      for (int previous = 0; previous < 2; previous++)
        $display("dfe_force%0d_previous%0d = %0d%0d", force_mode, previous,
                 sampler::dfe_select(previous[0], 1'b1, 1'b0, 2'(force_mode)), sampler::dfe_select(previous[0], 1'b0, 1'b1, 2'(force_mode)));
  endtask

  task automatic sampler_decisions();
    noise::random_stream stream = new(5);
    sampler::charge_steering_sampler unit = new(4.0, 0.0);
    real threshold = unit.threshold_v(0.5, 0, params::temp_c);
    $display("sampler_threshold = %.6f", threshold);
    $display("sampler_above = %0d", unit.decide(threshold + 0.002, threshold, 0.0, stream));
    $display("sampler_below = %0d", unit.decide(threshold - 0.002, threshold, 0.0, stream));
    $display("sampler_noise_mv = %.6f", unit.noise_mv);
  endtask

  task automatic dac_settling();
    ref_dac::dac_output tap = new(64);
    real tau_ps = params::dac_settle_ns * 1000.0;
    $display("dac_code64 = %.6f", tap.volts(0.0, params::vdd_v));
    tap.set(65, 1000.0, params::vdd_v);
    $display("dac_at_change = %.6f", tap.volts(1000.0, params::vdd_v));
    $display("dac_after_tau = %.6f", tap.volts(1000.0 + tau_ps, params::vdd_v));
    $display("dac_settled = %.6f", tap.volts(1000.0 + 50.0 * tau_ps, params::vdd_v));
    $display("dac_settled_low_supply = %.6f", tap.volts(1000.0 + 50.0 * tau_ps, 0.9 * params::vdd_v));
  endtask

  // a 62.5 ps rectangle from 100 ps remade for a 50 ps bit
  task automatic rate_change();
    real times [6] = '{90.0, 120.0, 149.0, 151.0, 200.0, 400.0};
    params::set_rate(20.0);
    $display("rate_ui_ps = %.6f", params::ui_ps);
    $display("rate_word_ps = %.6f", params::word_ps());
    foreach (times[i]) $display("rate_pulse_%0d = %.6f", $rtoi(times[i]), params::sample_of(params::pulse_dq, times[i]));
  endtask

  task automatic rate_refused();
    params::set_rate(30.0);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "unit_tb: +params=FILE is missing");
    params::read(path);
    channel::build_tables();
    $display("params_read = 1");
    if ($value$plusargs("check=%s", check)) begin
      case (check)
        "channel": channel_sums();
        "strobe": strobe_formula();
        "trim": trim_interpolation();
        "dfe": dfe_select();
        "sampler": sampler_decisions();
        "dac": dac_settling();
        "rate": rate_change();
        "rate_refused": rate_refused();
        "none": ;
        default: $fatal(1, "unit_tb: unknown check %s", check);
      endcase
    end
    $finish;
  end

endmodule
