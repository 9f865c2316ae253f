module dq_regs
  import dq_logic_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         reg_write,
  input  logic [11:0]  reg_addr,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,

  input  logic [31:0]  status,
  input  logic [31:0]  bit_value,

  output logic         start,
  output logic         track_en,
  output logic         write_mode,
  output logic [5:0]   h1,
  output logic [6:0]   vref,
  output logic [10:0]  burst_words,
  output logic [5:0]   settle_words,
  output logic [15:0]  track_interval,
  output logic [3:0]   probe_codes,
  output logic [7:0]   margin,
  output logic [4:0]   scan_raise,
  output logic [9*5-1:0] timeout
);

  logic       error;
  logic [4:0] timeout_reg [1:9];
  logic       in_range;
  logic       writable;
  logic [31:0] read_value;

  // range of each writable field, and bits outside the fields must be zero
  always_comb begin
    writable = 1'b1;
    in_range = 1'b0;
    if (reg_addr == ADDR_CTRL)                 in_range = reg_wdata <= 32'd7;
    else if (reg_addr == ADDR_ERROR)           in_range = reg_wdata <= 32'd1;
    else if (reg_addr == ADDR_H1)              in_range = reg_wdata <= 32'd40;
    else if (reg_addr == ADDR_VREF)            in_range = reg_wdata >= 32'd20 && reg_wdata <= 32'd107;
    else if (reg_addr == ADDR_BURST_WORDS)     in_range = reg_wdata >= 32'd4 && reg_wdata <= 32'd1024;
    else if (reg_addr == ADDR_SETTLE_WORDS)    in_range = reg_wdata >= 32'd1 && reg_wdata <= 32'd63;
    else if (reg_addr == ADDR_TRACK_INTERVAL)  in_range = reg_wdata >= 32'd16 && reg_wdata <= 32'd65535;
    else if (reg_addr == ADDR_PROBE_CODES)     in_range = reg_wdata >= 32'd1 && reg_wdata <= 32'd8;
    else if (reg_addr == ADDR_MARGIN)          in_range = reg_wdata <= 32'd128;
    else if (reg_addr == ADDR_SCAN_RAISE)      in_range = reg_wdata >= 32'd1 && reg_wdata <= 32'd31;
    else if (reg_addr >= ADDR_TIMEOUT && reg_addr <= ADDR_TIMEOUT + 12'd8)
                                               in_range = reg_wdata >= 32'd4 && reg_wdata <= 32'd24;
    else                                       writable = 1'b0;
  end

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      track_en       <= 1'b1;
      write_mode     <= 1'b0;
      error          <= 1'b0;
      h1             <= RESET_H1[5:0];
      vref           <= RESET_VREF;
      burst_words    <= RESET_BURST_WORDS;
      settle_words   <= RESET_SETTLE_WORDS;
      track_interval <= RESET_TRACK_INTERVAL;
      probe_codes    <= RESET_PROBE_CODES;
      margin         <= RESET_MARGIN;
      scan_raise     <= RESET_SCAN_RAISE;
      for (int k = 1; k <= 9; k++)
        timeout_reg[k] <= reset_timeout(k);
    end else begin
      start <= 1'b0;
      if (reg_write) begin
        if (!writable || !in_range) begin
          error <= 1'b1;
        end else if (reg_addr == ADDR_CTRL) begin
          start      <= reg_wdata[0];
          track_en   <= reg_wdata[1];
          write_mode <= reg_wdata[2];
        end else if (reg_addr == ADDR_ERROR) begin
          if (reg_wdata[0]) error <= 1'b0;
        end else if (reg_addr == ADDR_H1)             h1             <= reg_wdata[5:0];
        else if (reg_addr == ADDR_VREF)               vref           <= reg_wdata[6:0];
        else if (reg_addr == ADDR_BURST_WORDS)        burst_words    <= reg_wdata[10:0];
        else if (reg_addr == ADDR_SETTLE_WORDS)       settle_words   <= reg_wdata[5:0];
        else if (reg_addr == ADDR_TRACK_INTERVAL)     track_interval <= reg_wdata[15:0];
        else if (reg_addr == ADDR_PROBE_CODES)        probe_codes    <= reg_wdata[3:0];
        else if (reg_addr == ADDR_MARGIN)             margin         <= reg_wdata[7:0];
        else if (reg_addr == ADDR_SCAN_RAISE)         scan_raise     <= reg_wdata[4:0];
        else
          timeout_reg[reg_addr[3:0] + 4'd1] <= reg_wdata[4:0];
      end
    end
  end

  always_comb
    for (int k = 1; k <= 9; k++)
      timeout[(k-1)*5 +: 5] = timeout_reg[k];

  // reads
  always_comb begin
    read_value = '0;
    if (reg_addr == ADDR_CTRL)                 read_value = {29'd0, write_mode, track_en, 1'b0};
    else if (reg_addr == ADDR_STATUS)          read_value = status;
    else if (reg_addr == ADDR_ERROR)           read_value = {31'd0, error};
    else if (reg_addr == ADDR_H1)              read_value = {26'd0, h1};
    else if (reg_addr == ADDR_VREF)            read_value = {25'd0, vref};
    else if (reg_addr == ADDR_BURST_WORDS)     read_value = {21'd0, burst_words};
    else if (reg_addr == ADDR_SETTLE_WORDS)    read_value = {26'd0, settle_words};
    else if (reg_addr == ADDR_TRACK_INTERVAL)  read_value = {16'd0, track_interval};
    else if (reg_addr == ADDR_PROBE_CODES)     read_value = {28'd0, probe_codes};
    else if (reg_addr == ADDR_MARGIN)          read_value = {24'd0, margin};
    else if (reg_addr == ADDR_SCAN_RAISE)      read_value = {27'd0, scan_raise};
    else if (reg_addr >= ADDR_TIMEOUT && reg_addr <= ADDR_TIMEOUT + 12'd8)
      read_value = {27'd0, timeout_reg[reg_addr[3:0] + 4'd1]};
    else if (reg_addr >= ADDR_PER_BIT && reg_addr <= 12'h1FF && reg_addr[3:0] <= BIT_CODES_PER_UI)
      read_value = bit_value;
  end

  // registered read, one word clock after reg_addr
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= read_value;

endmodule
