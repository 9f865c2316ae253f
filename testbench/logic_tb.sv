`timescale 1ps/1fs

module logic_tb;

  import dq_logic_pkg::*;

  localparam int BITS = 16;
  localparam int TRAIN_LIMIT_WORDS = 60000;
  localparam real FAST_STEP_SCALE = 0.73;
  localparam int USER_WORDS = 1500;
  localparam int DRIFT_WORDS = 3500;
  localparam int STEP_WORD = 1500;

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

  dq_model #(.JITTER_PS_RMS(0.6), .NOISE_MV_RMS(2.0), .SEED(3), .SHADOW(1'b0)) model (.*);

  int checks = 0;
  int failures = 0;
  int calibration_flagged = 0;
  int burst_words = 4;
  int watch_bit = -1;

  function automatic void check(bit ok, string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("failed_check = %s", name);
    end
  endfunction

  // register port; a read returns its data one word clock after the address, and the engine's fields of a
  // bit are copied as the bit passes the head of its ring, so a read of a per-bit register takes its data
  // once the bit number has been held for 17 word clocks
  int select_held = 0;
  always @(posedge word_clk) select_held++;

  task automatic set_address(input logic [11:0] address);
    if (address[7:4] != reg_addr[7:4]) select_held = 0;
    reg_addr = address;
  endtask

  task automatic write_register(input logic [11:0] address, input logic [31:0] data);
    @(negedge word_clk);
    set_address(address);
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge word_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [11:0] address, output logic [31:0] data);
    @(negedge word_clk);
    set_address(address);
    if (address >= ADDR_PER_BIT)
      while (select_held < 17) @(negedge word_clk);
    @(posedge word_clk);
    #1;
    data = reg_rdata;
  endtask

  task automatic read_bit(input int lane, input logic [3:0] field, output logic [31:0] data);
    read_register(ADDR_PER_BIT + 12'(16 * lane) + 12'(field), data);
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge word_clk);
  endtask

  // setup of one case
  task automatic reset_logic();
    rst_n = 1'b0;
    words(8);
  endtask

  task automatic release_logic();
    words(2);
    rst_n = 1'b1;
    words(8);
  endtask

  // the model's codes per UI at this corner and step scale, from its clock path
  function automatic real model_codes_per_ui();
    real span = clock_path::strobe_ps(63, params::temp_c, params::vdd_v, strobe_step_scale)
                - clock_path::strobe_ps(0, params::temp_c, params::vdd_v, strobe_step_scale);
    return 63.0 * params::ui_ps / span;
  endfunction

  // a distance in delay codes as time, at the codes per UI that the bit learned
  function automatic real codes_ps(int codes, int ui_codes);
    return (ui_codes > 0) ? codes * params::ui_ps / ui_codes : 0.0;
  endfunction

  // shorter bursts and settling than the reset values, to keep the bench inside its CPU budget
  task automatic train(input bit track, input string name, output bit finished);
    int count = 0;
    write_register(ADDR_BURST_WORDS, 32'(burst_words));
    write_register(ADDR_SETTLE_WORDS, 32'd1);
    write_register(ADDR_CTRL, track ? 32'h3 : 32'h1);
    @(negedge word_clk);
    while (!train_done && count < TRAIN_LIMIT_WORDS) begin
      @(negedge word_clk);
      count++;
    end
    finished = train_done;
    check(finished, {name, "_finished"});
    $display("%s_train_words = %0d", name, count);
  endtask

  // the data phase that puts the middle of the eye at a given instant after the clock source edge
  function automatic real phase_for_centre(real centre_ps);
    real phase = centre_ps - channel::peak_ps;
    while (phase < 0.0) phase += params::ui_ps;
    while (phase >= params::ui_ps) phase -= params::ui_ps;
    return phase;
  endfunction

  // distance in UI from the model's sampling instant at the trained code to the middle of the eye
  function automatic real centre_error_ui(int lane, int code);
    real strobe = clock_path::strobe_ps(code, temp_c, vdd_v, strobe_step_scale);
    real offset = (strobe - phase_ps[lane] - channel::peak_ps) / params::ui_ps;
    offset = offset - $floor(offset + 0.5);
    return (offset < 0.0) ? -offset : offset;
  endfunction

  // a trained bit: status, margins against its own window, and the model's eye
  task automatic check_trained(input int lane, input string name);
    logic [31:0] flags, code, left, right, ui_codes;
    int strobe;
    read_bit(lane, BIT_STEP_STATUS, flags);
    read_bit(lane, BIT_DELAY_CODE, code);
    read_bit(lane, BIT_LEFT_EDGE, left);
    read_bit(lane, BIT_RIGHT_EDGE, right);
    read_bit(lane, BIT_CODES_PER_UI, ui_codes);
    strobe = int'(code[5:0]);
    check(flags[BIT_STATUS_TRAINED] && flags[3:1] == 3'b000 && !flags[BIT_STATUS_NO_UI],
          $sformatf("%s_bit%0d_trained", name, lane));
    check(codes_ps(strobe - $signed(left), ui_codes) >= 6.3 && codes_ps($signed(right) - strobe, ui_codes) >= 6.3,
          $sformatf("%s_bit%0d_margin", name, lane));
    check(codes_ps($signed(right) - $signed(left), ui_codes) >= 0.48 * params::ui_ps
          && codes_ps($signed(right) - $signed(left), ui_codes) <= params::ui_ps,
          $sformatf("%s_bit%0d_window_width", name, lane));
    check(ui_codes > 0.9 * model_codes_per_ui() && ui_codes < 1.1 * model_codes_per_ui(),
          $sformatf("%s_bit%0d_codes_per_ui", name, lane));
    check(centre_error_ui(lane, int'(code[5:0])) < 0.3, $sformatf("%s_bit%0d_eye_centre", name, lane));
    $display("%s_bit%0d = code %0d window %0d..%0d codes ui %0d codes (model %0.1f) status %h centre error %0.3f UI",
             name, lane, code, $signed(left), $signed(right), ui_codes, model_codes_per_ui(), flags,
             centre_error_ui(lane, int'(code[5:0])));
  endtask

  task automatic check_failed_bit(input int lane, input string name);
    logic [31:0] flags;
    read_bit(lane, BIT_STEP_STATUS, flags);
    check(!flags[BIT_STATUS_TRAINED] && flags[BIT_STATUS_NO_WINDOW], $sformatf("%s_bit%0d_not_trained", name, lane));
  endtask

  // 0: register block
  task automatic case_registers();
    logic [31:0] value, held;
    release_logic();
    read_register(ADDR_H1, value);             check(value == 32'd16, "registers_h1_reset");
    read_register(ADDR_VREF, value);           check(value == 32'd68, "registers_vref_reset");
    read_register(12'h005, value);             check(value == 32'd0, "registers_ui_unmapped");
    read_register(ADDR_BURST_WORDS, value);    check(value == 32'd16, "registers_burst_reset");
    read_register(ADDR_SETTLE_WORDS, value);   check(value == 32'd40, "registers_settle_reset");
    read_register(ADDR_TRACK_INTERVAL, value); check(value == 32'd8192, "registers_interval_reset");
    read_register(ADDR_PROBE_CODES, value);    check(value == 32'd3, "registers_probe_reset");

    // the data of a new address appears at the next word clock edge, not before
    @(negedge word_clk);
    set_address(ADDR_MARGIN);
    #1 held = reg_rdata;
    @(posedge word_clk);
    #1 check(held == 32'd3 && reg_rdata == 32'd26, "registers_read_latency");

    read_register(ADDR_MARGIN, value);         check(value == 32'd26, "registers_margin_reset");
    read_register(ADDR_CTRL, value);           check(value == 32'd2, "registers_ctrl_reset");
    read_register(12'h04A, value);             check(value == 32'd0, "registers_strobe_unmapped");
    for (int k = 1; k <= 9; k++) begin
      read_register(ADDR_TIMEOUT + 12'(k - 1), value);
      check(value == 32'(reset_timeout(k)), $sformatf("registers_timeout%0d_reset", k));
    end
    read_bit(0, BIT_HI_CODE, value);           check(value == 32'd84, "registers_hi_code_reset");
    read_bit(0, BIT_LO_CODE, value);           check(value == 32'd52, "registers_lo_code_reset");

    write_register(ADDR_H1, 32'd41);
    read_register(ADDR_H1, value);             check(value == 32'd16, "registers_h1_refused");
    read_register(ADDR_ERROR, value);          check(value == 32'd1, "registers_error_set");
    write_register(ADDR_ERROR, 32'd1);
    read_register(ADDR_ERROR, value);          check(value == 32'd0, "registers_error_cleared");
    write_register(ADDR_VREF, 32'd19);
    read_register(ADDR_VREF, value);           check(value == 32'd68, "registers_vref_refused");
    write_register(ADDR_VREF, 32'd70);
    read_register(ADDR_VREF, value);           check(value == 32'd70, "registers_vref_written");
    read_register(ADDR_ERROR, value);          check(value == 32'd1, "registers_error_sticky");
    write_register(ADDR_ERROR, 32'd1);
    write_register(ADDR_PROBE_CODES, 32'd9);
    read_register(ADDR_PROBE_CODES, value);    check(value == 32'd3, "registers_probe_refused");
    write_register(ADDR_STATUS, 32'd0);
    read_register(ADDR_ERROR, value);          check(value == 32'd1, "registers_status_read_only");
  endtask

  // 1 to 5 at the fast corner's step size: eight data phases across a UI on bits 0..7, the eye edge at the
  // reset code on bits 8, 9 and 15, the eye centre at code 0 on bits 10 and 11, bit 12 stuck at 0, bit 13
  // stuck at 1, and a sampler offset beyond the trim range on o_lo of bit 14
  function automatic void setup_training();
    strobe_step_scale = FAST_STEP_SCALE;
    for (int i = 0; i < 8; i++) phase_ps[i] = i * params::ui_ps / 8.0;
    foreach (phase_ps[i])
      if (i == 8 || i == 9 || i >= 12)
        phase_ps[i] = phase_for_centre(clock_path::strobe_ps(0, temp_c, vdd_v, FAST_STEP_SCALE) + params::ui_ps / 2.0);
    for (int i = 10; i < 12; i++)
      phase_ps[i] = phase_for_centre(clock_path::strobe_ps(0, temp_c, vdd_v, FAST_STEP_SCALE));
    offset_mv[14][SAMPLER_O_LO] = 200.0;
  endfunction

  task automatic case_training();
    bit finished;
    logic [31:0] value;
    lane_fault[12] = 2'd1;
    lane_fault[13] = 2'd2;
    release_logic();
    train(1'b0, "training", finished);
    check(train_fail, "training_fail_flagged");
    read_register(ADDR_STATUS, value);
    check(value[16], "training_status_cal_failure");
    check(!value[11], "training_no_timeout");

    for (int i = 0; i < 12; i++) check_trained(i, i < 8 ? "phases" : i < 10 ? "half_ui" : "near_code0");
    check_trained(15, "half_ui");
    // of the windows one UI apart, the one whose centre lies farther inside the range is taken
    for (int i = 10; i < 12; i++) begin
      logic [31:0] ui_codes;
      read_bit(i, BIT_DELAY_CODE, value);
      read_bit(i, BIT_CODES_PER_UI, ui_codes);
      check(value >= ui_codes / 4 && 63 - value >= ui_codes / 4, $sformatf("near_code0_bit%0d_centre_inside_range", i));
    end

    check_failed_bit(12, "stuck0");
    check_failed_bit(13, "stuck1");
    read_bit(12, BIT_CAL_FAIL, value);
    check(value == 32'hF, "stuck0_cal_fail_flagged");
    if (value == 32'hF) calibration_flagged++;
    read_bit(13, BIT_CAL_FAIL, value);
    check(value == 32'hF, "stuck1_cal_fail_flagged");
    if (value == 32'hF) calibration_flagged++;

    read_bit(14, BIT_CAL_FAIL, value);
    check(value == 32'h8, "offset_cal_fail_only_o_lo");
    if (value == 32'h8) calibration_flagged++;
    for (int s = 0; s < 3; s++) begin
      read_bit(14, BIT_TRIM + 4'(s), value);
      check($signed(value) > -31 && $signed(value) < 31, $sformatf("offset_bit14_sampler%0d_trimmed", s));
    end
  endtask

  // 8: a dead lane ends on the calibration time-out
  task automatic case_dead_lane();
    bit finished;
    logic [31:0] value;
    reset_logic();
    lane_fault[5] = 2'd3;
    release_logic();
    write_register(ADDR_TIMEOUT + 12'(STEP_CALIBRATE - 1), 32'd10);
    train(1'b0, "dead", finished);
    check(train_fail, "dead_train_fail");
    read_register(ADDR_STATUS, value);
    check(value[11], "dead_timeout_flagged");
    check(value[15:12] == STEP_CALIBRATE, "dead_timeout_step_calibrate");
    check(value[8] == 1'b0 && value[9] == 1'b1, "dead_status_done");
    $display("dead_status = %h", value);
  endtask

  // 6, 7 and 9: skewed phases, writes launched together, user data, then drift while tracking
  logic [31:0] sent [int];
  int  tx_checked = 0;
  bit  tx_watch = 0;
  int  tx_word = -1;
  int  tx_byte = 0;
  int  word_number = 0;
  bit  tx_mismatch = 0;
  bit  tx_order_error = 0;
  int  tx_falls = 0;
  int  tx_word_edges = 0;
  int  tx_counted_edges = 0;
  int  tx_launch_fall = 0;
  int  tx_launch_word = 0;
  int  tx_first_fall = -1;
  bit  tx_latency_error = 0;

  function automatic logic [7:0] tx_byte_of(int lane, int number, int index);
    return 8'((number * 4 + index) * 29 + lane * 71 + 5);
  endfunction

  always @(posedge word_clk) if (tx_watch) begin
    word_number++;
    for (int i = 0; i < BITS; i++)
      for (int k = 0; k < 4; k++)
        wr_word[i*32 + k*8 +: 8] <= tx_byte_of(i, word_number, k);
  end

  // falling edges of tx_clk2g counted from each word edge, and the word then on wr_word
  always @(posedge word_clk) tx_word_edges++;

  always @(negedge tx_clk2g) begin
    if (tx_counted_edges != tx_word_edges) begin
      tx_counted_edges = tx_word_edges;
      tx_falls = 0;
    end
    tx_falls++;
    tx_launch_fall = tx_falls;
    tx_launch_word = word_number;
  end

  // every byte lane carries the same word and byte between falling edges, in order, and byte 0 of a word
  // leaves on the second falling edge after the word edge that presented it
  always @(posedge tx_clk2g) if (tx_watch && word_number > 4) begin
    int found_word, found_byte;
    found_word = -1;
    found_byte = 0;
    for (int n = word_number - 3; n <= word_number; n++)
      for (int k = 0; k < 4; k++)
        if (tx_data[7:0] == tx_byte_of(0, n, k)) begin
          found_word = n;
          found_byte = k;
        end
    if (found_word < 0) begin
      tx_mismatch = 1;
    end else begin
      for (int i = 1; i < BITS; i++)
        if (tx_data[i*8 +: 8] != tx_byte_of(i, found_word, found_byte)) tx_mismatch = 1;
      if (tx_word >= 0 && found_word * 4 + found_byte != tx_word * 4 + tx_byte + 1) tx_order_error = 1;
      if (found_byte == 0) begin
        if (found_word != tx_launch_word || tx_launch_fall != 2) tx_latency_error = 1;
        if (tx_first_fall < 0) tx_first_fall = (found_word == tx_launch_word) ? tx_launch_fall : 4 + tx_launch_fall;
      end
      tx_word = found_word;
      tx_byte = found_byte;
      tx_checked++;
    end
  end

  // tracking is switched off and the event under way runs to its end, so that the codes read are the working ones
  task automatic pause_tracking(input string name);
    int quiet = 0;
    write_register(ADDR_CTRL, 32'd0);
    for (int w = 0; w < 8192 && quiet < 256; w++) begin
      @(posedge word_clk);
      quiet = (model.probe_active || model.idle_gap) ? 0 : quiet + 1;
    end
    check(quiet >= 256, {name, "_tracking_paused"});
  endtask

  // the strobe against the window that the logic holds, in delay codes
  task automatic check_tracked(input int lane, input string name);
    logic [31:0] code, left, right, ui_codes;
    int strobe;
    read_bit(lane, BIT_DELAY_CODE, code);
    read_bit(lane, BIT_LEFT_EDGE, left);
    read_bit(lane, BIT_RIGHT_EDGE, right);
    read_bit(lane, BIT_CODES_PER_UI, ui_codes);
    strobe = int'(code[5:0]);
    check(codes_ps(strobe - $signed(left), ui_codes) >= 6.3 && codes_ps($signed(right) - strobe, ui_codes) >= 6.3,
          $sformatf("%s_bit%0d_margin", name, lane));
    check(centre_error_ui(lane, int'(code[5:0])) < 0.25, $sformatf("%s_bit%0d_eye_centre", name, lane));
    $display("%s_bit%0d = code %0d window %0d..%0d codes centre error %0.3f UI", name, lane, code,
             $signed(left), $signed(right), centre_error_ui(lane, int'(code[5:0])));
  endtask

  // the watched bit's codes every 128 words of a drift, with +watch=BIT
  task automatic watch_line(input int w, input longint errors_start);
    logic [31:0] code, left, right, slip;
    if (watch_bit < 0 || w % 128 != 0) return;
    read_bit(watch_bit, BIT_DELAY_CODE, code);
    read_bit(watch_bit, BIT_LEFT_EDGE, left);
    read_bit(watch_bit, BIT_RIGHT_EDGE, right);
    read_bit(watch_bit, BIT_SLIP, slip);
    $display("watch w %0d temp %0.1f vdd %0.3f code %0d left %0d right %0d slip %0d errors %0d centre error %0.3f",
             w, temp_c, vdd_v, code, $signed(left), $signed(right), slip, user_errors - errors_start,
             centre_error_ui(watch_bit, int'(code)));
  endtask

  // trained with tracking off at an interval of 512 words between event starts, each bit checked and its
  // delay code kept
  task automatic train_for_drift(input string name, output logic [31:0] codes [BITS]);
    bit finished;
    release_logic();
    write_register(ADDR_TRACK_INTERVAL, 32'd512);
    train(1'b0, name, finished);
    check(!train_fail, {name, "_train_pass"});
    for (int i = 0; i < BITS; i++) begin
      check_trained(i, name);
      read_bit(i, BIT_DELAY_CODE, codes[i]);
    end
  endtask

  // longer probe bursts in tracking, so that a probe near an edge is not decided by a few bits, and
  // three ref_dac time constants after a Vref probe step
  task automatic start_tracking();
    write_register(ADDR_BURST_WORDS, 32'd8);
    write_register(ADDR_SETTLE_WORDS, 32'd40);
    write_register(ADDR_CTRL, 32'h2);
  endtask

  task automatic case_skew_and_drift();
    logic [31:0] codes [BITS];
    int distinct;
    longint words_start, errors_start, probes_start;
    real temp_start;
    train_for_drift("skew", codes);
    distinct = 0;
    for (int i = 1; i < BITS; i++) if (codes[i] != codes[0]) distinct++;
    check(distinct >= 8, "skew_codes_differ");

    start_tracking();
    words(2);
    check(track_active, "skew_tracking_active");

    // writes
    tx_watch = 1;
    words(40);
    tx_watch = 0;
    check(tx_checked >= 100, "tx_edges_seen");
    check(!tx_mismatch, "tx_bytes_launched_together");
    check(!tx_order_error, "tx_byte_order");
    check(!tx_latency_error && tx_first_fall == 2, "tx_write_latency");
    $display("tx_byte0_fall = %0d", tx_first_fall);

    // user data after align
    words(64);
    words_start = user_words;
    errors_start = user_errors;
    words(USER_WORDS);
    check(user_words - words_start >= 16 * USER_WORDS / 10, "user_words_counted");
    check(user_errors == errors_start, "user_data_equal");
    check(model.lanes_unlocked == 0, "user_latency_found");
    $display("user_words = %0d", user_words - words_start);
    $display("user_errors = %0d", user_errors - errors_start);

    // drift: 100/3000 C a word up to 100 C, and the supply 35 mV down over 10 ns
    words_start = user_words;
    errors_start = user_errors;
    probes_start = probe_words;
    temp_start = temp_c;
    for (int w = 0; w < DRIFT_WORDS; w++) begin
      @(posedge word_clk);
      watch_line(w, errors_start);
      temp_c = temp_start + 100.0 * w / 3000.0;
      if (temp_c > 100.0) temp_c = 100.0;
      if (w >= STEP_WORD && w < STEP_WORD + 5) vdd_v = params::vdd_v - 0.007 * (w - STEP_WORD + 1);
    end
    check(track_active, "drift_tracking_active");
    check(probe_words > probes_start, "drift_probes_made");
    check(user_words - words_start >= 16 * DRIFT_WORDS / 10, "drift_user_words_counted");
    check(user_errors == errors_start, "drift_user_data_equal");
    $display("drift_user_words = %0d", user_words - words_start);
    $display("drift_user_errors = %0d", user_errors - errors_start);
    $display("drift_temp_c = %0.1f", temp_c);
    $display("drift_vdd_v = %0.3f", vdd_v);
    pause_tracking("drift");
    for (int i = 0; i < BITS; i++) check_tracked(i, "drift");
  endtask

  localparam int SWITCH_RAMP_WORDS = 6000;
  localparam int SWITCH_HOLD_WORDS = 1500;
  localparam real SWITCH_TEMP_START = 0.0;
  localparam real SWITCH_VDD_START = 0.735;
  localparam int SWITCH_MIN_BITS = 8;

  // eye centres near code 11 on the faster line, where the window one UI up lies less far inside the range
  function automatic void setup_switch();
    strobe_step_scale = FAST_STEP_SCALE;
    temp_c = SWITCH_TEMP_START;
    vdd_v = SWITCH_VDD_START;
    foreach (phase_ps[i])
      phase_ps[i] = phase_for_centre(clock_path::strobe_ps(11 + i % 2, temp_c, vdd_v, FAST_STEP_SCALE));
  endfunction

  // 0 to 100 C and the supply from 0.735 to 0.665 V carry the strobe about 20 codes later, so the window's
  // middle leaves the range below code 0 and tracking must switch to the window one UI up with the slip
  task automatic case_window_switch();
    logic [31:0] code_start [BITS];
    logic [31:0] slip_start [BITS];
    int switched;
    longint words_start, errors_start;
    train_for_drift("switch", code_start);
    for (int i = 0; i < BITS; i++) read_bit(i, BIT_SLIP, slip_start[i]);

    start_tracking();
    words(64);
    words_start = user_words;
    errors_start = user_errors;
    for (int w = 0; w < SWITCH_RAMP_WORDS + SWITCH_HOLD_WORDS; w++) begin
      @(posedge word_clk);
      watch_line(w, errors_start);
      if (w < SWITCH_RAMP_WORDS) begin
        temp_c = SWITCH_TEMP_START + 100.0 * (w + 1) / SWITCH_RAMP_WORDS;
        vdd_v = SWITCH_VDD_START - 0.07 * (w + 1) / SWITCH_RAMP_WORDS;
      end
    end
    check(user_words - words_start >= 16 * (SWITCH_RAMP_WORDS + SWITCH_HOLD_WORDS) / 10, "switch_user_words_counted");
    check(user_errors == errors_start, "switch_user_data_equal");
    check(model.lanes_unlocked == 0, "switch_latency_kept");
    $display("switch_user_words = %0d", user_words - words_start);
    $display("switch_user_errors = %0d", user_errors - errors_start);
    pause_tracking("switch");

    // a bit either switched up, with the slip one bit earlier, or still holds its window's middle within
    // the margin of code 0
    switched = 0;
    for (int i = 0; i < BITS; i++) begin
      logic [31:0] code, slip, left, right, ui_codes;
      int middle, margin_codes;
      read_bit(i, BIT_DELAY_CODE, code);
      read_bit(i, BIT_SLIP, slip);
      read_bit(i, BIT_LEFT_EDGE, left);
      read_bit(i, BIT_RIGHT_EDGE, right);
      read_bit(i, BIT_CODES_PER_UI, ui_codes);
      middle = ($signed(left) + $signed(right)) >>> 1;
      margin_codes = (int'(ui_codes) * int'(RESET_MARGIN) + 255) / 256;
      if (slip != slip_start[i]) begin
        switched++;
        check(slip == slip_start[i] - 32'd1 && code > code_start[i], $sformatf("switch_bit%0d_switched_up", i));
      end else begin
        check(middle >= -margin_codes, $sformatf("switch_bit%0d_middle_within_margin", i));
      end
      check_tracked(i, "switch");
      $display("switch_bit%0d_moved = code %0d to %0d, slip %0d to %0d, middle %0d, margin %0d codes", i,
               code_start[i], code, slip_start[i], slip, middle, margin_codes);
    end
    check(switched >= SWITCH_MIN_BITS, "switch_exercised");
    $display("switch_bits = %0d", switched);
  endtask

  localparam int MARGIN_UNREACHABLE = 128;
  localparam int CHECK_WORDS = 1024;
  localparam int SHARE_INTERVALS = 3;
  localparam real PROBE_SHARE_LIMIT_PCT = 3.0;
  localparam real EDGE_CLEARANCE_UI = 0.06;

  // the model's own eye: extremes of the sampled pad voltage at offsets across one UI from the launch of a
  // bit, by the bit and the bit before it (1 after 1, 0 after 1, 1 after 0, 0 after 0), noiseless, over
  // PRBS7 on the bit and its neighbours
  localparam int EYE_POINTS_PER_UI = 256;
  localparam int EYE_POINTS = 3 * EYE_POINTS_PER_UI / 2;
  localparam int EYE_BITS = 1016;
  localparam int EYE_WARMUP = 160;

  real eye_extreme [EYE_POINTS][4];

  function automatic real eye_step_ps();
    return params::ui_ps / EYE_POINTS_PER_UI;
  endfunction

  // offsets span 1.5 UI about the pulse's peak, so that a wide eye is never cut at the end of the span
  function automatic real eye_offset_ps(int point);
    return channel::peak_ps + (point - EYE_POINTS / 2) * eye_step_ps();
  endfunction

  // the point of an offset, taken within half a UI of the peak
  function automatic int eye_point(real offset_ps);
    real folded = channel::peak_ps + fold_ui(offset_ps - channel::peak_ps) * params::ui_ps;
    return $rtoi($floor((folded - eye_offset_ps(0)) / eye_step_ps() + 0.5));
  endfunction

  function automatic void scan_eye(int lane);
    channel::lane_channel pad = new(0.0, channel::lane_shift_v[lane]);
    logic [6:0] dq = 7'((lane * 37 + 11) % 127 + 1);
    logic [6:0] n1 = 7'((lane * 5 + 'h15) % 127 + 1);
    logic [6:0] n2 = 7'((lane * 11 + 'h4B) % 127 + 1);
    bit sent [longint];
    foreach (eye_extreme[k]) eye_extreme[k] = '{1.0e9, -1.0e9, 1.0e9, -1.0e9};
    for (longint n = EYE_WARMUP; n < EYE_WARMUP + EYE_BITS; n++)
      for (int k = 0; k < EYE_POINTS; k++) begin
        real t = n * params::ui_ps + eye_offset_ps(k);
        real volts;
        int group;
        longint wanted = pad.needed(t + params::ui_ps + params::aperture_ps);
        while (pad.newest < wanted) begin
          longint next = pad.newest + 1;
          dq = dq_logic_pkg::prbs7_next(dq);
          n1 = dq_logic_pkg::prbs7_next(n1);
          n2 = dq_logic_pkg::prbs7_next(n2);
          sent[next] = dq[0];
          pad.push(dq[0], n1[0], n2[0]);
        end
        volts = pad.seen(t, params::vdd_v);
        group = (sent[n - 1] ? 0 : 2) + (sent[n] ? 0 : 1);
        if (group % 2 == 0 ? volts < eye_extreme[k][group] : volts > eye_extreme[k][group]) eye_extreme[k][group] = volts;
      end
  endfunction

  function automatic bit eye_passes(int point, real hi_v, real lo_v);
    real margin_v = params::sensitivity_mv / 1000.0;
    if (point < 0 || point >= EYE_POINTS) return 0;
    return eye_extreme[point][0] >= hi_v + margin_v && eye_extreme[point][1] <= hi_v - margin_v &&
           eye_extreme[point][2] >= lo_v + margin_v && eye_extreme[point][3] <= lo_v - margin_v;
  endfunction

  // the widest error-free span of the last eye scanned, in ps after the launch of a bit; the odd samplers
  // have their own thresholds and sample the duty error later than the even ones
  function automatic bit eye_window(real even_hi_v, real even_lo_v, real odd_hi_v, real odd_lo_v, real duty_ps,
                                    output real left_ps, output real right_ps);
    int shift = $rtoi($floor(duty_ps / eye_step_ps() + 0.5));
    int best_start = -1, best_length = 0, start = -1;
    for (int k = 0; k <= EYE_POINTS; k++) begin
      bit open = k < EYE_POINTS && eye_passes(k, even_hi_v, even_lo_v) && eye_passes(k + shift, odd_hi_v, odd_lo_v);
      if (open && start < 0) start = k;
      if (!open && start >= 0) begin
        if (k - start > best_length) begin
          best_start = start;
          best_length = k - start;
        end
        start = -1;
      end
    end
    left_ps = eye_offset_ps(best_start) - eye_step_ps() / 2.0;
    right_ps = left_ps + best_length * eye_step_ps();
    return best_length > 0;
  endfunction

  function automatic real dac_volts(int code);
    return ref_dac::target_v(code, params::vdd_v);
  endfunction

  function automatic real threshold_volts(int lane, int sampler_index, int code, int trim);
    real reference = dac_volts(code);
    return reference + (offset_mv[lane][sampler_index] + sampler::trim_shift_mv(trim, reference, params::temp_c)) / 1000.0;
  endfunction

  // Vref codes whose two thresholds, h1 codes either side, both read the eye at one offset; the span of
  // codes that pass, or 0 when none does
  function automatic bit vref_window(int point, int h1, output int low, output int high);
    low = -1;
    high = -1;
    for (int vref = h1; vref <= 127 - h1; vref++)
      if (eye_passes(point, dac_volts(vref + h1), dac_volts(vref - h1))) begin
        if (low < 0) low = vref;
        high = vref;
      end
    return low >= 0;
  endfunction

  // the same at a trained bit's strobe and trims, both phases, with the preload h1 of the Vref scan
  task automatic trained_vref_window(input int lane, output int low, output int high);
    logic [31:0] code;
    logic [31:0] trims [4];
    int point, shift;
    read_bit(lane, BIT_DELAY_CODE, code);
    for (int s = 0; s < 4; s++) read_bit(lane, BIT_TRIM + 4'(s), trims[s]);
    scan_eye(lane);
    point = eye_point(line_ps(int'(code[5:0])) - phase_ps[lane]);
    shift = $rtoi($floor(params::ck0_duty_ps[code[5:0]] / eye_step_ps() + 0.5));
    low = -1;
    high = -1;
    for (int vref = PRELOAD_H1; vref <= 127 - PRELOAD_H1; vref++)
      if (eye_passes(point, threshold_volts(lane, 0, vref + PRELOAD_H1, $signed(trims[0])),
                     threshold_volts(lane, 1, vref - PRELOAD_H1, $signed(trims[1]))) &&
          eye_passes(point + shift, threshold_volts(lane, 2, vref + PRELOAD_H1, $signed(trims[2])),
                     threshold_volts(lane, 3, vref - PRELOAD_H1, $signed(trims[3])))) begin
        if (low < 0) low = vref;
        high = vref;
      end
  endtask

  function automatic real fold_ui(real ps);
    real folded = ps / params::ui_ps;
    return folded - $floor(folded + 0.5);
  endfunction

  function automatic real line_ps(int code);
    return clock_path::strobe_ps(code, temp_c, vdd_v, strobe_step_scale);
  endfunction

  function automatic real range_ui();
    return (line_ps(63) - line_ps(0)) / params::ui_ps;
  endfunction

  // the larger of the two delay steps next to a code
  function automatic real step_ps(int code);
    real below = (code > 0) ? line_ps(code) - line_ps(code - 1) : 0.0;
    real above = (code < 63) ? line_ps(code + 1) - line_ps(code) : 0.0;
    return (below > above) ? below : above;
  endfunction

  // fewest and most codes that span one UI anywhere in the range
  task automatic codes_per_ui_span(output int fewest, output int most);
    fewest = 64;
    most = 0;
    for (int first = 0; first < 63; first++)
      for (int last = first + 1; last <= 63; last++)
        if (line_ps(last) - line_ps(first) >= params::ui_ps) begin
          if (last - first < fewest) fewest = last - first;
          if (last - first > most) most = last - first;
          break;
        end
  endtask

  // room left in the range for two like edges one UI apart, in UI (negative: the first scan holds no pair),
  // and the smallest distance of any window edge from either end of the range
  function automatic real pair_room_ui(real phase, real left_ps, real right_ps, output real clearance_ui);
    real range = range_ui();
    real first_left = (phase + left_ps - line_ps(0)) / params::ui_ps;
    real first_right = (phase + right_ps - line_ps(0)) / params::ui_ps;
    first_left -= $floor(first_left);
    first_right -= $floor(first_right);
    clearance_ui = 1.0;
    for (int k = -1; k <= 3; k++)
      for (int e = 0; e < 2; e++) begin
        real position = ((e == 0) ? first_left : first_right) + k;
        real from_start = (position < 0.0) ? -position : position;
        real from_end = (position < range) ? range - position : position - range;
        if (from_start < clearance_ui) clearance_ui = from_start;
        if (from_end < clearance_ui) clearance_ui = from_end;
      end
    return range - 1.0 - ((first_left < first_right) ? first_left : first_right);
  endfunction

  localparam int PRELOAD_VREF = int'(RESET_VREF);
  localparam int PRELOAD_H1 = int'(RESET_H1);

  // the thresholds and window of a trained bit in the model's eye, and its strobe's distance from that
  // window's centre
  task automatic model_centre(input int lane, output real error_ps, output real left_ps, output real right_ps, output bit open);
    logic [31:0] code, hi, lo;
    logic [31:0] trims [4];
    real strobe;
    read_bit(lane, BIT_DELAY_CODE, code);
    read_bit(lane, BIT_HI_CODE, hi);
    read_bit(lane, BIT_LO_CODE, lo);
    for (int s = 0; s < 4; s++) read_bit(lane, BIT_TRIM + 4'(s), trims[s]);
    scan_eye(lane);
    open = eye_window(threshold_volts(lane, 0, int'(hi), $signed(trims[0])), threshold_volts(lane, 1, int'(lo), $signed(trims[1])),
                      threshold_volts(lane, 2, int'(hi), $signed(trims[2])), threshold_volts(lane, 3, int'(lo), $signed(trims[3])),
                      params::ck0_duty_ps[code[5:0]], left_ps, right_ps);
    strobe = line_ps(int'(code[5:0])) - phase_ps[lane];
    error_ps = fold_ui(strobe - (left_ps + right_ps) / 2.0) * params::ui_ps;
  endtask

  // the window at the preload thresholds, from lane 0's eye with no level shift
  function automatic void preload_window(output real left_ps, output real right_ps);
    real hi = dac_volts(PRELOAD_VREF + PRELOAD_H1), lo = dac_volts(PRELOAD_VREF - PRELOAD_H1);
    scan_eye(0);
    if (!eye_window(hi, lo, hi, lo, params::ck0_duty_ps[32], left_ps, right_ps))
      $fatal(1, "logic_tb: the model's eye is closed at the preload thresholds");
  endfunction

  // the 16 data phases, on a grid of UI/1024, that leave the least room for a pair of like edges in the first
  // scan, each with every window edge clear of both ends of the range
  real line_room_ui [BITS];

  function automatic void setup_line(real scale);
    real left, right, clearance;
    real room [1024];
    bit taken [1024];
    strobe_step_scale = scale;
    preload_window(left, right);
    foreach (room[j]) begin
      room[j] = pair_room_ui(j * params::ui_ps / 1024.0, left, right, clearance);
      taken[j] = clearance < EDGE_CLEARANCE_UI;
    end
    for (int i = 0; i < BITS; i++) begin
      int best = -1;
      foreach (room[j]) if (!taken[j] && (best < 0 || room[j] < room[best])) best = j;
      if (best < 0) $fatal(1, "logic_tb: no data phase leaves the window edges clear of the range ends");
      taken[best] = 1;
      phase_ps[i] = best * params::ui_ps / 1024.0;
      line_room_ui[i] = room[best];
    end
    $display("line_range_ui = %0.3f", range_ui());
    $display("line_preload_window_ps = %0.2f..%0.2f", left, right);
  endfunction

  // user words after training, counted by the model against the bits sent
  task automatic check_delivery(input string name, input int count);
    longint words_start, errors_start;
    words(64);
    words_start = user_words;
    errors_start = user_errors;
    words(count);
    check(user_words - words_start >= 16 * count * 9 / 10, {name, "_user_words_counted"});
    check(user_errors == errors_start, {name, "_words_equal_sent"});
    check(model.lanes_unlocked == 0, {name, "_latency_found"});
    $display("%s_user_words = %0d", name, user_words - words_start);
    $display("%s_user_errors = %0d", name, user_errors - errors_start);
  endtask

  task automatic check_step_status(input int lane, input string name, output logic [31:0] flags);
    read_bit(lane, BIT_STEP_STATUS, flags);
    check(flags[BIT_STATUS_TRAINED] && flags[3:1] == 3'b000 && !flags[BIT_STATUS_NO_UI],
          $sformatf("%s_bit%0d_trained", name, lane));
  endtask

  // the strobe within one delay step of the centre of the model's eye
  task automatic check_model_centre(input int lane, input string name);
    logic [31:0] code, left_edge, right_edge;
    real error, left, right;
    bit open;
    read_bit(lane, BIT_DELAY_CODE, code);
    read_bit(lane, BIT_LEFT_EDGE, left_edge);
    read_bit(lane, BIT_RIGHT_EDGE, right_edge);
    model_centre(lane, error, left, right, open);
    check(open, $sformatf("%s_bit%0d_model_eye_open", name, lane));
    check((error < 0.0 ? -error : error) <= step_ps(int'(code[5:0])),
          $sformatf("%s_bit%0d_model_centre", name, lane));
    $display("%s_bit%0d_model = code %0d window %0d..%0d strobe %0.2f ps from the centre of %0.2f..%0.2f ps, step %0.2f ps",
             name, lane, code, $signed(left_edge), $signed(right_edge), error, left, right, step_ps(int'(code[5:0])));
  endtask

  task automatic check_codes_per_ui(input int lane, input string name);
    logic [31:0] learned;
    int fewest, most;
    codes_per_ui_span(fewest, most);
    read_bit(lane, BIT_CODES_PER_UI, learned);
    check(int'(learned) >= fewest - 1 && int'(learned) <= most + 1, $sformatf("%s_bit%0d_codes_per_ui", name, lane));
    $display("%s_bit%0d_codes_per_ui = %0d of %0d..%0d", name, lane, learned, fewest, most);
  endtask

  // a line slower or faster per code than the parameter set, every bit at a data phase with least room
  task automatic case_line(input string name);
    bit finished;
    logic [31:0] value, flags;
    release_logic();
    read_register(ADDR_VREF, value);
    check(value == PRELOAD_VREF, {name, "_vref_preload"});
    read_register(ADDR_H1, value);
    check(value == PRELOAD_H1, {name, "_h1_preload"});
    train(1'b0, name, finished);
    check(!train_fail, {name, "_train_pass"});
    for (int i = 0; i < BITS; i++) begin
      check_step_status(i, name, flags);
      check(flags[BIT_STATUS_RAISED] == (line_room_ui[i] < 0.0), $sformatf("%s_bit%0d_second_scan_when_no_pair", name, i));
      $display("%s_bit%0d_status = %h room %0.3f UI", name, i, flags, line_room_ui[i]);
      check_codes_per_ui(i, name);
      check_model_centre(i, name);

    end
    check_delivery(name, CHECK_WORDS);
  endtask

  // one register set away from its reset value, read back, then a training with tracking off
  task automatic set_and_train(input logic [11:0] address, input int value, input string name, input string field,
                               output bit finished);
    logic [31:0] readback;
    write_register(address, 32'(value));
    read_register(address, readback);
    check(readback == 32'(value), $sformatf("%s_%s_written", name, field));
    train(1'b0, name, finished);
    check(!train_fail, $sformatf("%s_train_pass", name));
  endtask

  // every window short of the margin: the widest is taken and flagged, and the bits still train
  task automatic case_narrow();
    bit finished;
    logic [31:0] flags, code, left, right, learned;
    release_logic();
    set_and_train(ADDR_MARGIN, MARGIN_UNREACHABLE, "narrow", "margin", finished);
    for (int i = 0; i < BITS; i++) begin
      check_step_status(i, "narrow", flags);
      check(flags[BIT_STATUS_NO_MARGIN], $sformatf("narrow_bit%0d_widest_flagged", i));
      read_bit(i, BIT_DELAY_CODE, code);
      read_bit(i, BIT_LEFT_EDGE, left);
      read_bit(i, BIT_RIGHT_EDGE, right);
      read_bit(i, BIT_CODES_PER_UI, learned);
      check($signed(left) < $signed(code) && $signed(code) < $signed(right), $sformatf("narrow_bit%0d_strobe_inside", i));
      check(2 * ($signed(right) - $signed(left)) >= $signed(learned), $sformatf("narrow_bit%0d_window_half_ui", i));
      $display("narrow_bit%0d = code %0d window %0d..%0d codes, %0d codes per UI, status %h", i, code, $signed(left),
               $signed(right), learned, flags);
      check_model_centre(i, "narrow");
    end
    check_delivery("narrow", CHECK_WORDS);
  endtask

  // 8 data phases across a UI on a line of 1.76 UI range, on bits 0..7 as they are and on bits 8..15 with
  // the pad levels raised until the top of the model's Vref window lies three codes inside the scan's bound,
  // one code above the bound that the first logic's scan had
  localparam real PHASE_RANGE_UI = 1.76;
  int vref_low_expected [BITS], vref_high_expected [BITS];

  // the middle of the window at a preload Vref, as an eye point
  function automatic int eye_centre_point(int lane, int vref);
    real left, right;
    real hi = dac_volts(vref + PRELOAD_H1), lo = dac_volts(vref - PRELOAD_H1);
    scan_eye(lane);
    if (!eye_window(hi, lo, hi, lo, params::ck0_duty_ps[32], left, right)) return -1;
    return eye_point((left + right) / 2.0);
  endfunction

  // pad levels of bit lane raised so that the model's Vref window, at the middle of the delay window of a
  // preload Vref, has its top or its centre at a code; the shifted window is kept as the expected one
  function automatic void raise_levels(int lane, int vref, int shifted_vref, bit centre, int code, string name);
    int low, high, point;
    string preload;
    point = eye_centre_point(lane, vref);
    if (point < 0 || !vref_window(point, PRELOAD_H1, low, high))
      $fatal(1, "logic_tb: the model's eye of bit %0d is closed at the preload thresholds", lane);
    channel::lane_shift_v[lane] = dac_volts(code) - dac_volts(centre ? (low + high) / 2 : high);
    point = eye_centre_point(lane, shifted_vref);
    preload = (point < 0) ? "closed" : "open";
    if (point < 0 || !vref_window(point, PRELOAD_H1, vref_low_expected[lane], vref_high_expected[lane])) begin
      vref_low_expected[lane] = -1;
      vref_high_expected[lane] = -1;
    end
    $display("%s_bit%0d_level_shift = %0.1f mV, model Vref window %0d..%0d unshifted, %0d..%0d shifted, preload window %s",
             name, lane, 1000.0 * channel::lane_shift_v[lane], low, high, vref_low_expected[lane], vref_high_expected[lane],
             preload);
  endfunction

  function automatic void setup_phases();
    strobe_step_scale = PHASE_RANGE_UI * params::ui_ps / (params::strobe_ps[63] - params::strobe_ps[0]);
    for (int i = 0; i < BITS; i++) phase_ps[i] = (i % 8) * params::ui_ps / 8.0;
    for (int i = 8; i < BITS; i++) raise_levels(i, PRELOAD_VREF, PRELOAD_VREF, 1'b0, 127 - PRELOAD_H1 - 3, "phases");
  endfunction

  // the centre of the model's Vref window on the scan's bound, with VREF preloaded at the top of its range so
  // that the first delay scan sees an open eye
  localparam int TOP_PRELOAD_VREF = 107;

  function automatic void setup_vref_top();
    for (int i = 0; i < BITS; i++) begin
      phase_ps[i] = i * params::ui_ps / BITS;
      raise_levels(i, PRELOAD_VREF, TOP_PRELOAD_VREF, 1'b1, 127 - PRELOAD_H1, "vref_top");
    end
  endfunction

  // probe words over every word delivered, over whole intervals of tracking at the reset TRACK_INTERVAL
  task automatic check_probe_share(input int burst_reset, input int settle_reset);
    logic [31:0] interval;
    longint probes_start, all_start, probes, all, errors_start;
    int waited = 0;
    read_register(ADDR_TRACK_INTERVAL, interval);
    write_register(ADDR_BURST_WORDS, 32'(burst_reset));
    write_register(ADDR_SETTLE_WORDS, 32'(settle_reset));
    write_register(ADDR_CTRL, 32'h2);
    while (!model.probe_active && waited < 2 * int'(interval) + 1024) begin
      @(posedge word_clk);
      waited++;
    end
    check(model.probe_active, "share_probe_seen");
    probes_start = probe_words;
    errors_start = user_errors;
    all_start = user_words + probe_words + model.skipped_words;
    words(SHARE_INTERVALS * int'(interval));
    probes = probe_words - probes_start;
    all = user_words + probe_words + model.skipped_words - all_start;
    check(track_active, "share_tracking_active");
    check(user_errors == errors_start, "share_words_equal_sent");
    check(all >= 16 * SHARE_INTERVALS * int'(interval) * 9 / 10, "share_words_counted");
    check(probes > 0, "share_probes_made");
    check(100.0 * probes <= PROBE_SHARE_LIMIT_PCT * all, "share_probe_words");
    $display("share_track_interval = %0d", interval);
    $display("share_probe_words = %0d", probes);
    $display("share_all_words = %0d", all);
    $display("probe_share_pct = %0.3f", all > 0 ? 100.0 * probes / all : 0.0);
  endtask

  task automatic case_phases();
    bit finished;
    logic [31:0] value, flags, code, hi, lo, vref_high;
    int burst_reset, settle_reset;
    real range = range_ui();
    release_logic();
    read_register(ADDR_BURST_WORDS, value);
    burst_reset = int'(value);
    read_register(ADDR_SETTLE_WORDS, value);
    settle_reset = int'(value);
    train(1'b0, "phases", finished);
    check(!train_fail, "phases_train_pass");
    for (int i = 0; i < BITS; i++) begin
      real from_start, from_end;
      check_step_status(i, "phases", flags);
      read_bit(i, BIT_DELAY_CODE, code);
      read_bit(i, BIT_HI_CODE, hi);
      read_bit(i, BIT_LO_CODE, lo);
      read_bit(i, BIT_VREF_HIGH, vref_high);
      from_start = (line_ps(int'(code[5:0])) - line_ps(0)) / params::ui_ps;
      from_end = (line_ps(63) - line_ps(int'(code[5:0]))) / params::ui_ps;
      check(from_start >= (range - 1.0) / 2.0 - step_ps(int'(code[5:0])) / params::ui_ps &&
            from_end >= (range - 1.0) / 2.0 - step_ps(int'(code[5:0])) / params::ui_ps,
            $sformatf("phases_bit%0d_inside_range", i));
      $display("phases_bit%0d = code %0d, %0.3f and %0.3f UI from the ends of %0.3f UI, hi %0d lo %0d, status %h", i,
               code, from_start, from_end, range, hi, lo, flags);
      if (i >= 8) begin
        int low, high;
        logic [31:0] vref_low;
        read_bit(i, BIT_VREF_LOW, vref_low);
        trained_vref_window(i, low, high);
        check(low >= 0 && int'(hi + lo) - low - high <= 6 && low + high - int'(hi + lo) <= 6,
              $sformatf("vref_high_bit%0d_centre", i));
        check(int'(vref_high) >= high - 3, $sformatf("vref_high_bit%0d_top_found", i));
        $display("vref_high_bit%0d = scan %0d..%0d, model %0d..%0d at the trained strobe and trims", i, vref_low,
                 vref_high, low, high);
      end
    end
    check_delivery("phases", CHECK_WORDS);
    check_probe_share(burst_reset, settle_reset);
  endtask

  task automatic case_vref_top();
    bit finished;
    logic [31:0] flags, hi, lo, vref_high;
    int low, high;
    release_logic();
    set_and_train(ADDR_VREF, TOP_PRELOAD_VREF, "vref_top", "preload", finished);
    for (int i = 0; i < BITS; i++) begin
      check_step_status(i, "vref_top", flags);
      read_bit(i, BIT_HI_CODE, hi);
      read_bit(i, BIT_LO_CODE, lo);
      read_bit(i, BIT_VREF_HIGH, vref_high);
      trained_vref_window(i, low, high);
      check(flags[BIT_STATUS_VREF_BOUND], $sformatf("vref_top_bit%0d_bound_flagged", i));
      check(int'(vref_high) >= 127 - PRELOAD_H1 - 1, $sformatf("vref_top_bit%0d_scan_reaches_bound", i));
      check(low >= 0 && int'(hi + lo) >= 2 * low && int'(hi + lo) <= 2 * high, $sformatf("vref_top_bit%0d_inside_model_window", i));
      $display("vref_top_bit%0d = hi %0d lo %0d, Vref high %0d, model window %0d..%0d at the trained strobe and trims, status %h",
               i, hi, lo, vref_high, low, high, flags);
    end
    check_delivery("vref_top", CHECK_WORDS);
  endtask


  // phases and offsets are taken by the model's lanes at 1 ps, so each case is its own run
  initial begin
    string name;
    foreach (phase_ps[i]) phase_ps[i] = 0.0;
    foreach (lane_fault[i]) lane_fault[i] = 2'd0;
    foreach (offset_mv[i, j]) offset_mv[i][j] = 0.0;
    temp_c = 25.0;
    vdd_v = 0.7;
    void'($value$plusargs("watch=%d", watch_bit));
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: +case=NAME is missing");
    #0.5;
    temp_c = params::temp_c;
    vdd_v = params::vdd_v;
    case (name)
      "skew":     foreach (phase_ps[i]) phase_ps[i] = i * params::ui_ps / BITS;
      "training": setup_training();
      "dead":     foreach (phase_ps[i]) phase_ps[i] = phase_for_centre(clock_path::strobe_ps(20, temp_c, vdd_v, 1.0));
      "phases":   setup_phases();
      "slow":     setup_line(1.2);
      "fast":     setup_line(0.8);
      "narrow":   foreach (phase_ps[i]) phase_ps[i] = i * params::ui_ps / BITS;
      "vref_top": setup_vref_top();
      "switch":   setup_switch();
      default:    $fatal(1, "logic_tb: unknown case %s", name);
    endcase

    case (name)
      "skew":     case_skew_and_drift();
      "training": case_training();
      "phases":   case_phases();
      "slow":     case_line("slow");
      "fast":     case_line("fast");
      "narrow":   case_narrow();
      "vref_top": case_vref_top();
      "switch":   case_window_switch();
      default: begin
        case_registers();
        case_dead_lane();
      end
    endcase

    $display("case = %s", name);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("calibration_failure_flagged = %0d", calibration_flagged);
    $finish;
  end

endmodule
