module dq_delay_step (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  output logic [5:0]  code,
  output logic [62:0] therm,
  output logic        at_target
);

  assign at_target = (code == target);

  // one step a cycle, so a change flips exactly one capacitor
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)               code <= 6'd0;
    else if (target > code)   code <= code + 6'd1;
    else if (target < code)   code <= code - 6'd1;
  end

  always_comb
    for (int k = 0; k < 63; k++)
      therm[k] = code > 6'(k);

endmodule
