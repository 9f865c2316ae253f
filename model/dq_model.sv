`timescale 1ps/1fs

module dq_model #(
  parameter real JITTER_PS_RMS = 0.6,
  parameter real NOISE_MV_RMS = 2.0,
  parameter longint SEED = 1,
  parameter bit SHADOW = 1'b0
) (
  input  logic              rst_n,
  input  logic              reg_write,
  input  logic [11:0]       reg_addr,
  input  logic [31:0]       reg_wdata,
  output logic [31:0]       reg_rdata,
  output logic              word_clk,
  input  real               temp_c,
  input  real               vdd_v,
  input  real               phase_ps [16],
  input  real               offset_mv [16][4],
  input  logic [1:0]        lane_fault [16],
  input  real               strobe_step_scale,
  input  logic [16*32-1:0]  wr_word,
  output logic [16*8-1:0]   tx_data,
  output logic              tx_clk2g,
  output longint            user_words,
  output longint            user_errors,
  output longint            probe_words,
  output longint            probe_errors,
  output logic              train_busy,
  output logic              train_done,
  output logic              train_fail,
  output logic              track_active
);

  localparam int BITS = 16;

  // parameters and tables before any lane starts, then the timebase: rising edges of tx_clk2g every
  // 8 UI and of word_clk every 32 UI, both from t = 0
  initial begin
    string path, rate;
    tx_clk2g = 1'b1;
    word_clk = 1'b1;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "dq_model: no parameter file given (+params=FILE)");
    params::read(path);
    if ($value$plusargs("rate_gbps=%s", rate)) begin
      if (!params::is_number(rate)) $fatal(1, "dq_model: +rate_gbps=%s is not a number", rate);
      params::set_rate(rate.atoreal());
    end
    channel::build_tables();
    forever begin
      #(params::ui_ps * 4.0) tx_clk2g = 1'b0;
      #(params::ui_ps * 4.0) tx_clk2g = 1'b1;
      #(params::ui_ps * 4.0) tx_clk2g = 1'b0;
      #(params::ui_ps * 4.0) begin tx_clk2g = 1'b1; word_clk = 1'b0; end
      #(params::ui_ps * 4.0) tx_clk2g = 1'b0;
      #(params::ui_ps * 4.0) tx_clk2g = 1'b1;
      #(params::ui_ps * 4.0) tx_clk2g = 1'b0;
      #(params::ui_ps * 4.0) begin tx_clk2g = 1'b1; word_clk = 1'b1; end
    end
  end

  // environment
  always @(posedge word_clk) begin
    if (!(temp_c >= -40.0 && temp_c <= 150.0)) $fatal(1, "dq_model: temp_c %g is outside -40..150", temp_c);
    if (!(vdd_v >= 0.5 && vdd_v <= 0.9)) $fatal(1, "dq_model: vdd_v %g is outside 0.5..0.9", vdd_v);
    if (!(strobe_step_scale >= 0.1 && strobe_step_scale <= 10.0)) $fatal(1, "dq_model: strobe_step_scale %g is outside 0.1..10", strobe_step_scale);
  end

  // logic
  logic [1:0]         dram_pattern;
  logic [BITS*63-1:0] dly_therm;
  logic [BITS*7-1:0]  hi_code, lo_code;
  logic [BITS*24-1:0] trim;
  logic [BITS-1:0]    cal_en, term_en, drv_en, rd_valid, rx_clk2g;
  logic [BITS*2-1:0]  dfe_force;
  logic               div_rst_n, probe_active, idle_gap;
  logic [BITS*8-1:0]  rx_data;
  logic [BITS*32-1:0] rd_word;

  dq_logic logic_block (
    .word_clk, .tx_clk2g, .rst_n,
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .dram_pattern, .dly_therm, .hi_code, .lo_code, .trim, .cal_en, .dfe_force, .term_en, .drv_en, .div_rst_n,
    .rx_clk2g, .rx_data, .tx_data, .rd_word, .rd_valid, .wr_word,
    .train_busy, .train_done, .train_fail, .track_active, .probe_active, .idle_gap
  );

  // lanes
  longint lane_user_words [BITS], lane_user_errors [BITS], lane_probe_words [BITS], lane_probe_errors [BITS];
  longint lane_skipped_words [BITS], lane_shadow_bits [BITS];
  bit     lane_lock_failed [BITS];
  real    lane_margin_ps [BITS], lane_left_ps [BITS], lane_right_ps [BITS], lane_left_at_ps [BITS], lane_right_at_ps [BITS];
  logic   check_enable;
  bit     count_failed;

  // +count_failed counts the delivered bits after a failed training as well, against the bits sent
  initial count_failed = $test$plusargs("count_failed");
  assign check_enable = train_done && (!train_fail || count_failed);

  for (genvar i = 0; i < BITS; i++) begin : lanes
    dq_lane #(.JITTER_PS_RMS(JITTER_PS_RMS), .NOISE_MV_RMS(NOISE_MV_RMS), .SEED(SEED), .SHADOW(SHADOW)) lane (
      .lane(i), .word_clk, .rst_n, .dram_pattern,
      .dly_therm(dly_therm[i*63 +: 63]), .hi_code(hi_code[i*7 +: 7]), .lo_code(lo_code[i*7 +: 7]),
      .trim(trim[i*24 +: 24]), .cal_en(cal_en[i]), .dfe_force(dfe_force[i*2 +: 2]), .term_en(term_en[i]), .div_rst_n,
      .temp_c, .vdd_v, .phase_ps(phase_ps[i]), .strobe_step_scale,
      .offset_e_hi_mv(offset_mv[i][0]), .offset_e_lo_mv(offset_mv[i][1]),
      .offset_o_hi_mv(offset_mv[i][2]), .offset_o_lo_mv(offset_mv[i][3]),
      .lane_fault(lane_fault[i]),
      .rx_clk2g(rx_clk2g[i]), .rx_data(rx_data[i*8 +: 8]),
      .rd_word(rd_word[i*32 +: 32]), .rd_valid(rd_valid[i]), .check_enable, .probe_active, .idle_gap
    );

    always @(posedge word_clk) begin
      lane_user_words[i] = lane.user_words;
      lane_user_errors[i] = lane.user_errors;
      lane_probe_words[i] = lane.probe_words;
      lane_probe_errors[i] = lane.probe_errors;
      lane_skipped_words[i] = lane.skipped_words;
      lane_shadow_bits[i] = lane.shadow_bits;
      lane_lock_failed[i] = lane.lock_failed;
      lane_margin_ps[i] = lane.worst_margin_ps;
      lane_left_ps[i] = lane.worst_left_ps;
      lane_right_ps[i] = lane.worst_right_ps;
      lane_left_at_ps[i] = lane.worst_left_at_ps;
      lane_right_at_ps[i] = lane.worst_right_at_ps;
    end
  end

  // totals over the 16 bits, refreshed once a word clock, since a combinational sum wakes on every sample
  longint skipped_words, shadow_bits;
  int     lanes_unlocked;
  real    worst_margin_ps;

  initial begin
    user_words = 0; user_errors = 0; probe_words = 0; probe_errors = 0; skipped_words = 0; shadow_bits = 0;
    lanes_unlocked = 0;
    worst_margin_ps = 1.0e9;
  end

  always @(negedge word_clk) begin
    longint words, errors, probes, probe_bit_errors, skipped, shadowed;
    int unlocked;
    real worst;
    words = 0; errors = 0; probes = 0; probe_bit_errors = 0; skipped = 0; shadowed = 0;
    unlocked = 0;
    worst = 1.0e9;
    for (int i = 0; i < BITS; i++) begin
      words += lane_user_words[i];
      errors += lane_user_errors[i];
      probes += lane_probe_words[i];
      probe_bit_errors += lane_probe_errors[i];
      skipped += lane_skipped_words[i];
      shadowed += lane_shadow_bits[i];
      unlocked += int'(lane_lock_failed[i]);
      if (lane_margin_ps[i] < worst) worst = lane_margin_ps[i];
    end
    user_words = words; user_errors = errors; probe_words = probes; probe_errors = probe_bit_errors;
    skipped_words = skipped; shadow_bits = shadowed; lanes_unlocked = unlocked; worst_margin_ps = worst;
  end

endmodule
