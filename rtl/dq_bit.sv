module dq_bit
  import dq_logic_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               rst_n_async,

  input  logic               rx_clk2g,
  input  logic [7:0]         rx_data,
  output logic [31:0]        rd_word,
  output logic               rd_valid,

  input  logic               at_head,
  input  logic               load_target,
  input  logic               load_dac,
  input  logic [3:0]         load_trim,
  input  logic               load_slip,
  input  logic               load_probe,
  input  logic [5:0]         next_target,
  input  logic [6:0]         next_hi,
  input  logic [6:0]         next_lo,
  input  logic [11:0]        next_trim,
  input  logic [6:0]         next_slip,
  input  logic [1:0]         trim_select,
  input  logic [5:0]         next_probe,
  input  logic               probe_step,
  input  logic signed [4:0]  probe_offset,
  input  logic               capture_inside,
  input  logic               capture_outside,

  input  logic               count_clear,
  input  logic               count_restart,
  input  logic               count_watch,
  input  logic               counting,

  output logic [62:0]        therm,
  output logic [6:0]         hi,
  output logic [6:0]         lo,
  output logic [23:0]        trim,
  output logic               at_target,
  output logic               pass,
  output logic               pass_inside,
  output logic               pass_outside,
  output logic [6:0]         ones_even,
  output logic [6:0]         ones_odd,
  output logic               aligned,
  output logic [5:0]         trim_selected,
  output logic [6:0]         slip,
  input  logic [3:0]         field,
  output logic [6:0]         value
);

  logic [5:0]        target, code;
  logic [5:0]        trim_code [4];
  logic [6:0]        delay_bits;
  logic [5:0]        probe_edge;
  logic              error, seen_one;
  logic signed [7:0] probe_code;

  // a burst passes when the checker saw no error and at least one 1: an error-free x^7 + x^6 + 1 stream
  // is either all zeros or PRBS7 itself, whose share of ones over four or more words lies within 47 to
  // 53 %, so this is the 40 to 60 % test
  assign pass       = !error && seen_one;
  assign probe_code = $signed({2'd0, probe_edge}) + probe_offset;

  // codes that drive the slice, loaded by the engine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target <= '0;
      hi     <= RESET_VREF + RESET_H1;
      lo     <= RESET_VREF - RESET_H1;
      slip   <= SLIP_START;
      for (int s = 0; s < 4; s++)
        trim_code[s] <= 6'b100000;
    end else begin
      if (at_head && load_target) target <= next_target;
      else if (probe_step) target <= (probe_code < 0) ? 6'd0 : (probe_code > 63) ? 6'd63 : probe_code[5:0];
      if (at_head && load_dac) begin
        hi <= next_hi;
        lo <= next_lo;
      end
      for (int s = 0; s < 4; s++)
        if (at_head && load_trim[s]) trim_code[s] <= next_trim[s[1]*6 +: 6];
      if (at_head && load_slip) slip <= next_slip;
    end
  end

  // probe edge and the results of the two probe bursts, kept for the walk that follows
  always_ff @(posedge clk) begin
    if (at_head && load_probe) probe_edge <= next_probe;
    if (capture_inside)  pass_inside  <= pass;
    if (capture_outside) pass_outside <= pass;
  end

  assign delay_bits = 7'(SLIP_DELAY) - slip;

  dq_rx_lane rx (
    .word_clk(clk), .word_rst_n(rst_n), .rst_n(rst_n_async),
    .rx_clk2g, .rx_data, .delay_bits(delay_bits[5:0]), .rd_word, .rd_valid
  );

  dq_prbs_check check (
    .clk, .word(rd_word), .valid(rd_valid),
    .clear(count_clear), .restart(count_restart), .watch(count_watch), .counting,
    .error, .seen_one, .ones_even, .ones_odd
  );

  dq_delay_step stepper (.clk, .rst_n, .target, .code, .therm, .at_target);

  assign aligned       = rd_word == ALIGN_WORD;
  assign trim_selected = trim_code[trim_select];

  // trims are held as the samplers take them, sign and magnitude with bit 5 raising the threshold
  always_comb
    for (int s = 0; s < 4; s++)
      trim[s*6 +: 6] = trim_code[s];

  always_comb begin
    value = '0;
    case (field)
      BIT_DELAY_CODE:             value = {1'b0, code};
      BIT_HI_CODE:                value = hi;
      BIT_LO_CODE:                value = lo;
      BIT_TRIM, 4'd4, 4'd5, 4'd6: value = {1'b0, trim_code[2'(field - BIT_TRIM)]};
      BIT_SLIP:                   value = slip;
      default:                    value = '0;
    endcase
  end

endmodule
