module dq_delay_step (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  output logic [5:0]  code,
  output logic [62:0] therm,
  output logic        at_target
);

  logic [5:0] next_code;

  assign at_target = (code == target);

  always_comb begin
    next_code = code;
    if (target > code)      next_code = code + 6'd1;
    else if (target < code) next_code = code - 6'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= 6'd0;
    else        code <= next_code;

  // one step a cycle, so a change flips exactly one capacitor; the thermometer is registered because a
  // decode of the binary code can glitch across several units when the code carries (31 to 32). It is
  // loaded every cycle, so it takes no reset and reads 0 one cycle into reset.
  always_ff @(posedge clk)
    for (int k = 0; k < 63; k++)
      therm[k] <= next_code > 6'(k);

endmodule
