`timescale 1ps/1ps

module logic_reset_tb;

  localparam int BITS = 16;

  logic               word_clk = 1'b0;
  logic               tx_clk2g = 1'b0;
  logic               rst_n = 1'b0;
  logic               reg_write = 1'b0;
  logic [11:0]        reg_addr = 12'h001;
  logic [31:0]        reg_wdata = '0;
  logic [31:0]        reg_rdata;
  logic [1:0]         dram_pattern;
  logic [BITS*63-1:0] dly_therm;
  logic [BITS*7-1:0]  hi_code, lo_code;
  logic [BITS*24-1:0] trim;
  logic [BITS-1:0]    cal_en, term_en, drv_en, rd_valid;
  logic [BITS*2-1:0]  dfe_force;
  logic               div_rst_n;
  logic [BITS-1:0]    rx_clk2g = '0;
  logic [BITS*8-1:0]  rx_data = '0;
  logic [BITS*8-1:0]  tx_data;
  logic [BITS*32-1:0] rd_word;
  logic [BITS*32-1:0] wr_word = '0;
  logic               train_busy, train_done, train_fail, track_active, probe_active, idle_gap;

  dq_logic dut (.*);

  // word_clk is tx_clk2g / 4 with rising edges together; each rx_clk2g has its own phase
  always #250 tx_clk2g = ~tx_clk2g;
  always @(posedge tx_clk2g) begin : divide
    static int count = 0;
    if (count == 0) word_clk = 1'b1;
    if (count == 2) word_clk = 1'b0;
    count = (count + 1) % 4;
  end

  for (genvar i = 0; i < BITS; i++) begin : receive
    initial begin
      #(37 * i + 11);
      forever #250 rx_clk2g[i] = ~rx_clk2g[i];
    end
  end

  localparam int WIDTH = 32 + 2 + BITS * (63 + 7 + 7 + 24 + 1 + 2 + 1 + 1 + 8 + 32 + 1) + 1 + 6;

  logic [WIDTH-1:0] outputs, first_sample;

  assign outputs = {reg_rdata, dram_pattern, dly_therm, hi_code, lo_code, trim, cal_en, dfe_force, term_en, drv_en,
                    div_rst_n, tx_data, rd_word, rd_valid, train_busy, train_done, train_fail, track_active,
                    probe_active, idle_gap};

  // every output bit is sampled in reset and again after the release has crossed into every domain;
  // a bit unknown in either sample counts once
  initial begin
    int unknown;
    repeat (8) @(negedge word_clk);
    first_sample = outputs;
    rst_n = 1'b1;
    repeat (32) @(negedge word_clk);
    unknown = 0;
    for (int k = 0; k < WIDTH; k++)
      if ($isunknown(first_sample[k]) || $isunknown(outputs[k])) unknown++;
    $display("reset_output_bits = %0d", WIDTH);
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
