module dq_delay_step (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  target,
  output logic [5:0]  code,
  output logic [62:0] therm,
  output logic        at_target
);

  logic up, down;

  assign at_target = (code == target);
  assign up        = target > code;
  assign down      = target < code;

  // one step a cycle, so a change flips exactly one capacitor; the thermometer is a shift register
  // that moves with the code, because a decode of the binary code can glitch across several units
  // when the code carries (31 to 32)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'd0;
      therm <= '0;
    end else if (up) begin
      code  <= code + 6'd1;
      therm <= {therm[61:0], 1'b1};
    end else if (down) begin
      code  <= code - 6'd1;
      therm <= {1'b0, therm[62:1]};
    end
  end

endmodule
