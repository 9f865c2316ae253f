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

  // register port; reads are combinational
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
    logic [31:0] value;
    release_logic();
    read_register(ADDR_H1, value);             check(value == 32'd16, "registers_h1_reset");
    read_register(ADDR_VREF, value);           check(value == 32'd68, "registers_vref_reset");
    read_register(12'h005, value);             check(value == 32'd0, "registers_ui_unmapped");
    read_register(ADDR_BURST_WORDS, value);    check(value == 32'd16, "registers_burst_reset");
    read_register(ADDR_SETTLE_WORDS, value);   check(value == 32'd40, "registers_settle_reset");
    read_register(ADDR_TRACK_INTERVAL, value); check(value == 32'd8192, "registers_interval_reset");
    read_register(ADDR_PROBE_CODES, value);    check(value == 32'd3, "registers_probe_reset");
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

  function automatic logic [7:0] tx_byte_of(int lane, int number, int index);
    return 8'((number * 4 + index) * 29 + lane * 71 + 5);
  endfunction

  always @(posedge word_clk) if (tx_watch) begin
    word_number++;
    for (int i = 0; i < BITS; i++)
      for (int k = 0; k < 4; k++)
        wr_word[i*32 + k*8 +: 8] <= tx_byte_of(i, word_number, k);
  end

  // every byte lane carries the same word and byte between falling edges, in order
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

  task automatic case_skew_and_drift();
    bit finished;
    logic [31:0] value;
    int codes [BITS];
    int distinct;
    longint words_start, errors_start, probes_start;
    real temp_start;
    release_logic();
    // the interval runs between the starts of two events
    write_register(ADDR_TRACK_INTERVAL, 32'd512);
    train(1'b0, "skew", finished);
    check(!train_fail, "skew_train_pass");
    for (int i = 0; i < BITS; i++) begin
      check_trained(i, "skew");
      read_bit(i, BIT_DELAY_CODE, value);
      codes[i] = int'(value);
    end
    distinct = 0;
    for (int i = 1; i < BITS; i++) if (codes[i] != codes[0]) distinct++;
    check(distinct >= 8, "skew_codes_differ");

    // longer probe bursts in tracking, so that a probe near an edge is not decided by a few bits, and
    // three ref_dac time constants after a Vref probe step
    write_register(ADDR_BURST_WORDS, 32'd8);
    write_register(ADDR_SETTLE_WORDS, 32'd40);
    write_register(ADDR_CTRL, 32'h2);
    words(2);
    check(track_active, "skew_tracking_active");

    // writes
    tx_watch = 1;
    words(40);
    tx_watch = 0;
    check(tx_checked >= 100, "tx_edges_seen");
    check(!tx_mismatch, "tx_bytes_launched_together");
    check(!tx_order_error, "tx_byte_order");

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
      if (watch_bit >= 0 && w % 128 == 0) begin
        logic [31:0] code, left, right, slip;
        read_bit(watch_bit, BIT_DELAY_CODE, code);
        read_bit(watch_bit, BIT_LEFT_EDGE, left);
        read_bit(watch_bit, BIT_RIGHT_EDGE, right);
        read_bit(watch_bit, BIT_SLIP, slip);
        $display("watch w %0d temp %0.1f vdd %0.3f code %0d left %0d right %0d slip %0d errors %0d centre error %0.3f",
                 w, temp_c, vdd_v, code, $signed(left), $signed(right), slip, user_errors - errors_start,
                 centre_error_ui(watch_bit, int'(code)));
      end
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

  // phases and offsets are taken by the model's lanes at 1 ps, so each case is its own run
  initial begin
    string name;
    foreach (phase_ps[i]) phase_ps[i] = 0.0;
    foreach (lane_fault[i]) lane_fault[i] = 2'd0;
    foreach (offset_mv[i, j]) offset_mv[i][j] = 0.0;
    temp_c = 25.0;
    vdd_v = 0.7;
    void'($value$plusargs("watch=%d", watch_bit));
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: +case=skew, training or dead is missing");
    #0.5;
    temp_c = params::temp_c;
    vdd_v = params::vdd_v;
    case (name)
      "skew":     foreach (phase_ps[i]) phase_ps[i] = i * params::ui_ps / BITS;
      "training": setup_training();
      "dead":     foreach (phase_ps[i]) phase_ps[i] = phase_for_centre(clock_path::strobe_ps(20, temp_c, vdd_v, 1.0));
      default:    $fatal(1, "logic_tb: unknown case %s", name);
    endcase

    case (name)
      "skew":     case_skew_and_drift();
      "training": case_training();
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
