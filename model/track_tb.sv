`timescale 1ps/1fs

module track_tb;

  localparam int BITS = 16;
  localparam real OFFSET_SIGMA_MV = 18.0;
  localparam real JITTER_PS_RMS = 0.6;
  localparam real NOISE_MV_RMS = 2.0;
  localparam real SUPPLY_STEP_V = 0.035;
  localparam real SUPPLY_STEP_PS = 10000.0;

  logic        rst_n = 1'b0;
  logic        reg_write = 1'b0;
  logic [11:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        word_clk;
  real         temp_c, vdd_v;
  real         phase_ps [BITS];
  real         offset_mv [BITS][4];
  logic [1:0]  lane_fault [BITS];
  real         strobe_step_scale = 1.0;
  logic [BITS*32-1:0] wr_word = '0;
  logic [BITS*8-1:0]  tx_data;
  logic        tx_clk2g;
  longint      user_words, user_errors, probe_words, probe_errors;
  logic        train_busy, train_done, train_fail, track_active;

  dq_model #(.JITTER_PS_RMS(JITTER_PS_RMS), .NOISE_MV_RMS(NOISE_MV_RMS), .SEED(1), .SHADOW(1'b1)) model (.*);

  string mode;

  // register port
  task automatic write_register(input logic [11:0] address, input logic [31:0] data);
    @(negedge word_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [11:0] address, output logic [31:0] data);
    @(negedge word_clk);
    reg_addr = address;
    @(negedge word_clk);
    @(negedge word_clk);
    data = reg_rdata;
  endtask

  function automatic real real_plusarg(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!params::is_number(text)) $fatal(1, "track_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  task automatic train(input bit track, input int max_words, input int interval);
    int words = 0;
    repeat (8) @(negedge word_clk);
    rst_n = 1'b1;
    repeat (8) @(negedge word_clk);
    if (interval > 0) write_register(dq_logic_pkg::ADDR_TRACK_INTERVAL, 32'(interval));
    write_register(dq_logic_pkg::ADDR_CTRL, track ? 32'h3 : 32'h1);
    while (!train_done && !train_fail) begin
      @(negedge word_clk);
      words++;
      if (words >= max_words) $fatal(1, "track_tb: training did not finish within %0d words", max_words);
    end
    $display("train_words = %0d", words);
  endtask

  task automatic report_bit0();
    logic [31:0] value;
    string names [14] = '{"delay_code", "hi_code", "lo_code", "trim_e_hi", "trim_e_lo", "trim_o_hi", "trim_o_lo",
                          "cal_fail", "window_left_code", "window_right_code", "vref_low", "vref_high", "bit_slip", "bit_status"};
    for (int k = 0; k < 14; k++) begin
      read_register(dq_logic_pkg::ADDR_PER_BIT + 12'(k), value);
      $display("%s = %0d", names[k], $signed(value));
    end
  endtask

  // pad wave: the channel block alone on bits given in files
  function automatic void read_bits(string name, ref bit bits[]);
    string path, line;
    int fd;
    if (!$value$plusargs({name, "=%s"}, path)) $fatal(1, "track_tb: +%s=FILE is missing", name);
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "track_tb: cannot open %s", path);
    if ($fgets(line, fd) == 0) $fatal(1, "track_tb: %s is empty", path);
    $fclose(fd);
    while (line.len() > 0 && (line.getc(line.len() - 1) == "\n" || line.getc(line.len() - 1) == "\r")) line = line.substr(0, line.len() - 2);
    bits = new[line.len()];
    for (int i = 0; i < line.len(); i++) begin
      if (line.getc(i) != "0" && line.getc(i) != "1") $fatal(1, "track_tb: %s holds '%c' at column %0d, not a bit", path, line.getc(i), i + 1);
      bits[i] = line.getc(i) == "1";
    end
  endfunction

  task automatic pad_wave();
    bit dq[], n1[], n2[];
    string out;
    int fd;
    real start_ps = real_plusarg("dq_start_ps", -1.0);
    real stop_ps = real_plusarg("stop_ps", -1.0);
    real step_ps = real_plusarg("step_ps", 1.0);
    if (start_ps < 0.0 || stop_ps <= 0.0 || step_ps <= 0.0) $fatal(1, "track_tb: pad wave needs +dq_start_ps, +stop_ps and a positive +step_ps");
    if (!$value$plusargs("wave=%s", out)) $fatal(1, "track_tb: +wave=FILE is missing");
    read_bits("dq_bits", dq);
    read_bits("n1_bits", n1);
    read_bits("n2_bits", n2);
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "track_tb: cannot write %s", out);
    for (longint i = 0; i * step_ps <= stop_ps + 1e-9; i++)
      $fdisplay(fd, "%.6e %.9e", i * step_ps * 1e-12, channel::pad_volts(dq, n1, n2, start_ps, i * step_ps, params::vdd_v));
    $fclose(fd);
  endtask

  // tracking environment: the temperature ramps from 0 to 100 C over the run, and the supply steps toward
  // the far end of its range as the first delay event after the middle of the run ends
  real track_start_ps = -1.0;
  real track_words = 0.0;
  real supply_start_v, supply_end_v;
  real step_start_ps = -1.0;

  initial begin
    real elapsed, length;
    forever begin
      #250;
      if (track_start_ps >= 0.0) begin
        elapsed = $realtime - track_start_ps;
        length = track_words * params::word_ps();
        temp_c = 100.0 * (elapsed < length ? elapsed / length : 1.0);
        if (step_start_ps < 0.0 && elapsed >= 0.75 * length) step_start_ps = $realtime;
        if (step_start_ps < 0.0 || $realtime <= step_start_ps) vdd_v = supply_start_v;
        else if ($realtime >= step_start_ps + SUPPLY_STEP_PS) vdd_v = supply_end_v;
        else vdd_v = supply_start_v + (supply_end_v - supply_start_v) * ($realtime - step_start_ps) / SUPPLY_STEP_PS;
      end
    end
  end

  // tracking events, and the strobe drift of the ramp between two delay events in delay steps
  int  events = 0, delay_events = 0;
  bit  in_event = 0, moved = 0;
  int  event_code [BITS];
  real event_temp_c, last_delay_temp_c = -1000.0;
  real first_delay_ps = -1.0, last_delay_ps = -1.0;
  real worst_drift_ps = 0.0, worst_drift_steps = 0.0;

  function automatic real local_step_ps(int code);
    real below = (code > 0) ? params::strobe_ps[code] - params::strobe_ps[code - 1] : 1.0e9;
    real above = (code < 63) ? params::strobe_ps[code + 1] - params::strobe_ps[code] : 1.0e9;
    return (below < above) ? below : above;
  endfunction

  always @(posedge word_clk) if (track_start_ps >= 0.0) begin
    if (model.probe_active && !in_event) begin
      in_event = 1;
      moved = 0;
      event_temp_c = temp_c;
      for (int i = 0; i < BITS; i++) event_code[i] = $countones(model.dly_therm[i*63 +: 63]);
    end else if (model.probe_active) begin
      for (int i = 0; i < BITS; i++) if ($countones(model.dly_therm[i*63 +: 63]) != event_code[i]) moved = 1;
    end else if (in_event) begin
      in_event = 0;
      events++;
      if (moved) begin
        delay_events++;
        if (first_delay_ps < 0.0) first_delay_ps = $realtime;
        last_delay_ps = $realtime;
        if (last_delay_temp_c > -1000.0)
          for (int i = 0; i < BITS; i++) begin
            automatic real drift = params::strobe_temp_ps_per_c[event_code[i]] * (event_temp_c - last_delay_temp_c);
            if (drift < 0.0) drift = -drift;
            if (drift > worst_drift_ps) worst_drift_ps = drift;
            if (drift / local_step_ps(event_code[i]) > worst_drift_steps) worst_drift_steps = drift / local_step_ps(event_code[i]);
          end
        last_delay_temp_c = event_temp_c;
        if (step_start_ps < 0.0 && $realtime - track_start_ps >= 0.5 * track_words * params::word_ps()) step_start_ps = $realtime;
      end
    end
  end

  task automatic report_track();
    repeat (2) @(negedge word_clk);
    $display("track_words = %0d", $rtoi(track_words));
    $display("track_us = %0.3f", track_words * params::word_ps() / 1.0e6);
    $display("step_at_us = %0.3f", (step_start_ps - track_start_ps) / 1.0e6);
    $display("supply_start_v = %0.4f", supply_start_v);
    $display("supply_end_v = %0.4f", vdd_v);
    $display("temp_end_c = %0.2f", temp_c);
    $display("track_events = %0d", events);
    $display("delay_events = %0d", delay_events);
    $display("words_per_delay_event = %0.1f", delay_events > 1 ? (last_delay_ps - first_delay_ps) / params::word_ps() / (delay_events - 1) : 0.0);
    $display("ramp_drift_per_event_ps = %0.3f", worst_drift_ps);
    $display("ramp_drift_per_event_steps = %0.3f", worst_drift_steps);
    $display("data_rate_gbps = %0.4f", rate_gbps());
    $display("jitter_ps_rms = %0.3f", JITTER_PS_RMS);
    $display("noise_mv_rms = %0.3f", NOISE_MV_RMS);
    $display("offset_sigma_mv = %0.1f", OFFSET_SIGMA_MV);
    $display("ui_ps = %0.4f", params::ui_ps);
    $display("shadow_every = %0d", model.lanes[0].lane.shadow_every);
    for (int i = 0; i < BITS; i++) begin
      $display("bit%0d_user_bits = %0d", i, 32 * model.lane_user_words[i]);
      $display("bit%0d_errors = %0d", i, model.lane_user_errors[i]);
      $display("bit%0d_probe_bits = %0d", i, 32 * model.lane_probe_words[i]);
      $display("bit%0d_probe_errors = %0d", i, model.lane_probe_errors[i]);
      $display("bit%0d_other_bits = %0d", i, 32 * model.lane_skipped_words[i]);
      $display("bit%0d_shadow_bits = %0d", i, model.lane_shadow_bits[i]);
      $display("bit%0d_unlocked = %0d", i, model.lane_lock_failed[i]);
      $display("bit%0d_left_ps = %0.3f", i, model.lane_left_ps[i]);
      $display("bit%0d_right_ps = %0.3f", i, model.lane_right_ps[i]);
      $display("bit%0d_left_at_us = %0.3f", i, (model.lane_left_at_ps[i] - track_start_ps) / 1.0e6);
      $display("bit%0d_right_at_us = %0.3f", i, (model.lane_right_at_ps[i] - track_start_ps) / 1.0e6);
    end
  endtask

  initial begin
    noise::random_stream offsets;
    int max_train_words;
    logic [31:0] interval;

    foreach (lane_fault[i]) lane_fault[i] = 2'd0;
    foreach (phase_ps[i]) phase_ps[i] = 0.0;
    foreach (offset_mv[i, j]) offset_mv[i][j] = 0.0;
    temp_c = 25.0;
    vdd_v = 0.7;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "track_tb: +mode=train, track or wave is missing");
    #0.5;
    temp_c = params::temp_c;
    vdd_v = params::vdd_v;
    max_train_words = $rtoi(real_plusarg("train_words", 200000));

    case (mode)
      "wave": begin
        pad_wave();
        $finish;
      end

      "train": begin
        train(1'b0, max_train_words, 0);
        $display("train_done = %0d", train_done);
        $display("train_fail = %0d", train_fail);
        report_bit0();
        $finish;
      end

      "track": begin
        // offsets, phases and the corner's supply start
        offsets = new(64'd20261219);
        foreach (offset_mv[i, j]) offset_mv[i][j] = offsets.gaussian(OFFSET_SIGMA_MV);
        foreach (phase_ps[i]) phase_ps[i] = i * params::ui_ps / BITS;
        supply_start_v = params::vdd_v;
        supply_end_v = (params::vdd_v < 0.7 - 1e-3) ? params::vdd_v + SUPPLY_STEP_V : params::vdd_v - SUPPLY_STEP_V;
        temp_c = 0.0;
        vdd_v = supply_start_v;
        track_words = real_plusarg("track_words", -1.0);
        if (track_words < 1.0) $fatal(1, "track_tb: +track_words=N, a positive count of word clocks, is missing");

        train(1'b1, max_train_words, $rtoi(real_plusarg("track_interval", 0)));
        $display("train_fail = %0d", train_fail);

        // $finish returns and the process runs on to the end of the time step, so no branch may fall through
        if (train_fail && $test$plusargs("train_fail_ends")) begin
          $finish;
        end else if (train_fail) begin
          $fatal(1, "track_tb: training failed, so there is nothing to track");
        end else begin
          report_bit0();
          read_register(dq_logic_pkg::ADDR_TRACK_INTERVAL, interval);
          $display("track_interval_words = %0d", interval);

          track_start_ps = $realtime;
          repeat ($rtoi(track_words)) @(posedge word_clk);
          report_track();
          $finish;
        end
      end

      default: $fatal(1, "track_tb: unknown mode %s", mode);
    endcase
  end

  // data rate from lane 0's receive clock over the tracking run
  longint rate_edges = 0;
  real rate_first_ps = -1.0, rate_last_ps = -1.0;

  always @(posedge model.rx_clk2g[0]) if (track_start_ps >= 0.0) begin
    if (rate_first_ps < 0.0) rate_first_ps = $realtime;
    else rate_edges++;
    rate_last_ps = $realtime;
  end

  function automatic real rate_gbps();
    if (rate_edges < 2) return 0.0;
    return 8.0 * rate_edges / (rate_last_ps - rate_first_ps) * 1000.0;
  endfunction

endmodule
