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

  input  logic               load_target,
  input  logic               load_dac,
  input  logic [3:0]         load_trim,
  input  logic               load_slip,
  input  logic [5:0]         next_target,
  input  logic [6:0]         next_hi,
  input  logic [6:0]         next_lo,
  input  logic [23:0]        next_trim,
  input  logic [6:0]         next_slip,
  input  logic [1:0]         trim_select,

  input  logic               count_clear,
  input  logic               count_restart,
  input  logic               count_watch,
  input  logic               counting,

  output logic [62:0]        therm,
  output logic [6:0]         hi,
  output logic [6:0]         lo,
  output logic [23:0]        trim,
  output logic               at_target,
  output logic               error,
  output logic               seen_one,
  output logic [6:0]         ones_even,
  output logic [6:0]         ones_odd,
  output logic               aligned,
  output logic signed [5:0]  trim_selected,
  output logic [6:0]         slip,
  input  logic [3:0]         field,
  output logic [31:0]        value
);

  logic [5:0]        target, code;
  logic signed [5:0] trim_value [4];
  logic [6:0]        delay_bits;

  // codes that drive the slice, loaded by the engine
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target <= '0;
      hi     <= RESET_VREF + RESET_H1;
      lo     <= RESET_VREF - RESET_H1;
      slip   <= SLIP_START;
      for (int s = 0; s < 4; s++)
        trim_value[s] <= '0;
    end else begin
      if (load_target) target <= next_target;
      if (load_dac) begin
        hi <= next_hi;
        lo <= next_lo;
      end
      for (int s = 0; s < 4; s++)
        if (load_trim[s]) trim_value[s] <= $signed(next_trim[s*6 +: 6]);
      if (load_slip) slip <= next_slip;
    end
  end

  assign delay_bits = 7'(SLIP_DELAY) - slip;

  dq_rx_lane rx (
    .word_clk(clk), .word_rst_n(rst_n), .rst_n(rst_n_async),
    .rx_clk2g, .rx_data, .delay_bits(delay_bits[5:0]), .rd_word, .rd_valid
  );

  dq_prbs_check check (
    .clk, .rst_n, .word(rd_word), .valid(rd_valid),
    .clear(count_clear), .restart(count_restart), .watch(count_watch), .counting,
    .error, .seen_one, .ones_even, .ones_odd
  );

  dq_delay_step stepper (.clk, .rst_n, .target, .code, .therm, .at_target);

  assign aligned       = rd_word == ALIGN_WORD;
  assign trim_selected = trim_value[trim_select];

  // sign and magnitude, bit 5 raises the threshold
  always_comb
    for (int s = 0; s < 4; s++)
      trim[s*6 +: 6] = (trim_value[s] < 0) ? {1'b0, 5'(-trim_value[s])} : {1'b1, trim_value[s][4:0]};

  always_comb begin
    value = '0;
    case (field)
      BIT_DELAY_CODE:             value = {26'd0, code};
      BIT_HI_CODE:                value = {25'd0, hi};
      BIT_LO_CODE:                value = {25'd0, lo};
      BIT_TRIM, 4'd4, 4'd5, 4'd6: value = 32'($signed(trim_value[2'(field - BIT_TRIM)]));
      BIT_SLIP:                   value = {25'd0, slip};
      default:                    value = '0;
    endcase
  end

endmodule
