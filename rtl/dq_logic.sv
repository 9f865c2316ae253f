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
  logic [15:0]       track_interval;
  logic [10:0]       burst_words;
  logic [5:0]        settle_words;
  logic [3:0]        probe_codes;
  logic [7:0]        margin;
  logic [4:0]        scan_raise;
  logic [9*5-1:0]    timeout;
  logic [31:0]       status, bit_value;
  logic [6:0]        bit_values [BITS];
  logic              count_clear, count_restart, count_watch, counting;
  logic [BITS-1:0]   at_target, pass, pass_inside, pass_outside, aligned;
  logic [BITS*7-1:0] ones_even, ones_odd, slip;
  logic [BITS*6-1:0] trim_selected;
  logic [BITS-1:0]   head_bit;
  logic              load_target, load_dac, load_slip, load_probe;
  logic [5:0]        next_probe;
  logic              probe_step, capture_inside, capture_outside;
  logic signed [4:0] probe_offset;
  logic [3:0]        load_trim;
  logic [5:0]        next_target;
  logic [6:0]        next_hi, next_lo, next_slip;
  logic [11:0]       next_trim;
  logic [1:0]        trim_select;
  logic              cal_enable;
  logic [1:0]        force_pair;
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
    .status, .bit_value,
    .start, .track_en, .write_mode, .h1, .vref, .burst_words, .settle_words,
    .track_interval, .probe_codes, .margin, .scan_raise, .timeout
  );

  dq_sequencer engine (
    .clk(word_clk), .rst_n(word_rst_n),
    .start, .track_en, .write_mode,
    .h1_reg(h1), .vref_reg(vref), .burst_words, .settle_words, .track_interval,
    .probe_codes, .margin, .scan_raise, .timeout,
    .at_target, .pass, .pass_inside, .pass_outside, .ones_even, .ones_odd, .aligned, .rd_valid, .trim_selected, .slip,
    .head_bit, .load_target, .load_dac, .load_trim, .load_slip, .load_probe,
    .next_probe, .probe_step, .probe_offset, .capture_inside, .capture_outside,
    .next_target, .next_hi, .next_lo, .next_trim, .next_slip, .trim_select,
    .count_clear, .count_restart, .count_watch, .counting,
    .cal_enable, .force_pair, .dram_pattern, .busy, .done, .fail, .track_active, .probe_active, .idle_gap,
    .status,
    .bit_select(reg_addr[7:4]), .bit_field(reg_addr[3:0]), .bit_datapath_value(bit_values[reg_addr[7:4]]),
    .bit_value
  );

  for (genvar i = 0; i < BITS; i++) begin : lane
    dq_bit slice (
      .clk(word_clk), .rst_n(word_rst_n), .rst_n_async(rst_n),
      .rx_clk2g(rx_clk2g[i]), .rx_data(rx_data[i*8 +: 8]),
      .rd_word(rd_word[i*32 +: 32]), .rd_valid(rd_valid[i]),
      .at_head(head_bit[i]), .load_target, .load_dac, .load_trim, .load_slip, .load_probe,
      .next_probe, .probe_step, .probe_offset, .capture_inside, .capture_outside,
      .next_target, .next_hi, .next_lo, .next_trim, .next_slip, .trim_select,
      .count_clear, .count_restart, .count_watch, .counting,
      .therm(dly_therm[i*63 +: 63]), .hi(hi_code[i*7 +: 7]), .lo(lo_code[i*7 +: 7]), .trim(trim[i*24 +: 24]),
      .at_target(at_target[i]), .pass(pass[i]), .pass_inside(pass_inside[i]),
      .pass_outside(pass_outside[i]),
      .ones_even(ones_even[i*7 +: 7]), .ones_odd(ones_odd[i*7 +: 7]), .aligned(aligned[i]),
      .trim_selected(trim_selected[i*6 +: 6]), .slip(slip[i*7 +: 7]),
      .field(reg_addr[3:0]), .value(bit_values[i])
    );

    assign cal_en[i]           = cal_enable;
    assign dfe_force[i*2 +: 2] = force_pair;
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
