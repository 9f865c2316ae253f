module dq_logic
  import dq_logic_pkg::*;
(
  input  logic               word_clk,
  input  logic               tx_clk2g,
  input  logic               rst_n,

  input  logic               reg_write,
  input  logic [11:0]        reg_addr,
  input  logic [31:0]        reg_wdata,
  output logic [31:0]        reg_rdata,

  output logic [1:0]         dram_pattern,
  output logic [BITS*63-1:0] dly_therm,
  output logic [BITS*7-1:0]  hi_code,
  output logic [BITS*7-1:0]  lo_code,
  output logic [BITS*24-1:0] trim,
  output logic [BITS-1:0]    cal_en,
  output logic [BITS*2-1:0]  dfe_force,
  output logic [BITS-1:0]    term_en,
  output logic [BITS-1:0]    drv_en,
  output logic               div_rst_n,

  input  logic [BITS-1:0]    rx_clk2g,
  input  logic [BITS*8-1:0]  rx_data,
  output logic [BITS*8-1:0]  tx_data,
  output logic [BITS*32-1:0] rd_word,
  output logic [BITS-1:0]    rd_valid,
  input  logic [BITS*32-1:0] wr_word,

  output logic               train_busy,
  output logic               train_done,
  output logic               train_fail,
  output logic               track_active,
  output logic               probe_active,
  output logic               idle_gap
);

  logic              word_rst_n;
  logic              start, track_en, write_mode;
  logic [5:0]        h1;
  logic [6:0]        vref;
  logic [15:0]       ui_units, track_interval, margin_units;
  logic [10:0]       burst_words;
  logic [5:0]        settle_words;
  logic [3:0]        probe_codes;
  logic [9*24-1:0]   timeout;
  logic [5:0]        strobe_index;
  logic [15:0]       strobe_value;
  logic [31:0]       status, bit_value;
  logic [3:0]        bit_select, bit_field;
  logic              count_clear, count_restart, count_watch, count_en;
  logic [10:0]       count_limit;
  logic [BITS*11-1:0] words;
  logic [BITS-1:0]   error;
  logic [BITS*16-1:0] ones;
  logic [BITS*7-1:0] ones_even, ones_odd;
  logic [BITS*6-1:0] delay_code, delay_target;
  logic [BITS-1:0]   at_target;
  logic [BITS*6-1:0] slip;
  logic              busy, done, fail;
  logic [1:0]        release_count;

  dq_reset_sync word_reset (.clk(word_clk), .rst_n(rst_n), .rst_n_sync(word_rst_n));

  // divider reset, released a few word clocks after the logic leaves reset
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      release_count <= '0;
      div_rst_n     <= 1'b0;
    end else if (release_count != 2'd3) begin
      release_count <= release_count + 2'd1;
    end else begin
      div_rst_n <= 1'b1;
    end
  end

  dq_regs regs (
    .clk(word_clk), .rst_n(word_rst_n),
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .status, .bit_value, .bit_select, .bit_field,
    .start, .track_en, .write_mode, .h1, .vref, .ui_units, .burst_words, .settle_words,
    .track_interval, .probe_codes, .margin_units, .timeout,
    .strobe_index, .strobe_value
  );

  dq_sequencer sequencer (
    .clk(word_clk), .rst_n(word_rst_n),
    .start, .track_en, .write_mode,
    .h1_reg(h1), .vref_reg(vref), .ui_units, .burst_words, .settle_words, .track_interval,
    .probe_codes, .margin_units, .timeout,
    .strobe_index, .strobe_value,
    .words, .error, .ones, .ones_even, .ones_odd, .rd_word, .rd_valid,
    .delay_code, .at_target,
    .count_clear, .count_restart, .count_watch, .count_en, .count_limit,
    .delay_target, .hi_code, .lo_code, .trim, .cal_en, .dfe_force, .slip,
    .dram_pattern, .busy, .done, .fail, .track_active, .probe_active, .idle_gap, .status,
    .bit_select, .bit_field, .bit_value
  );

  for (genvar i = 0; i < BITS; i++) begin : lane
    dq_rx_lane rx (
      .word_clk, .word_rst_n, .rst_n,
      .rx_clk2g(rx_clk2g[i]), .rx_data(rx_data[i*8 +: 8]), .slip(slip[i*6 +: 6]),
      .rd_word(rd_word[i*32 +: 32]), .rd_valid(rd_valid[i])
    );

    dq_prbs_check check (
      .clk(word_clk), .rst_n(word_rst_n),
      .word(rd_word[i*32 +: 32]), .valid(rd_valid[i]),
      .clear(count_clear), .restart(count_restart), .watch(count_watch), .count_en, .limit(count_limit),
      .words(words[i*11 +: 11]), .error(error[i]), .ones(ones[i*16 +: 16]),
      .ones_even(ones_even[i*7 +: 7]), .ones_odd(ones_odd[i*7 +: 7])
    );

    dq_delay_step stepper (
      .clk(word_clk), .rst_n(word_rst_n),
      .target(delay_target[i*6 +: 6]), .code(delay_code[i*6 +: 6]),
      .therm(dly_therm[i*63 +: 63]), .at_target(at_target[i])
    );
  end

  dq_tx_serial #(.BITS(BITS)) tx (
    .word_clk, .word_rst_n, .rst_n, .tx_clk2g, .wr_word, .tx_data
  );

  // training needs the termination on whatever the write mode
  always_comb begin
    for (int i = 0; i < BITS; i++) begin
      term_en[i] = busy || !write_mode;
      drv_en[i]  = !busy && write_mode;
    end
  end

  assign train_busy = busy;
  assign train_done = done;
  assign train_fail = fail;

endmodule
