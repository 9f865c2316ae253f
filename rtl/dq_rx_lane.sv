module dq_rx_lane (
  input  logic        word_clk,
  input  logic        word_rst_n,
  input  logic        rst_n,
  input  logic        rx_clk2g,
  input  logic [7:0]  rx_data,
  input  logic [5:0]  slip,
  output logic [31:0] rd_word,
  output logic        rd_valid
);

  logic        rx_rst_n;
  logic [1:0]  byte_count;
  logic [1:0]  write_bin;
  logic [1:0]  write_gray;
  logic [31:0] entry [4];
  logic [1:0]  write_gray_meta, write_gray_sync;
  logic [1:0]  read_bin;
  logic [1:0]  read_gray;
  logic [31:0] previous;
  logic [31:0] older;
  logic [95:0] window;

  dq_reset_sync rx_reset (.clk(rx_clk2g), .rst_n(rst_n), .rst_n_sync(rx_rst_n));

  // 8:32 straight into the fifo entries
  // Four entries, because a word is read two to three word clocks after it is written
  // (two synchroniser flops and the read register) and must not be overwritten before.
  always_ff @(posedge rx_clk2g or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      byte_count <= '0;
      write_bin  <= '0;
      write_gray <= '0;
      for (int e = 0; e < 4; e++)
        entry[e] <= '0;
    end else begin
      entry[write_bin][byte_count * 8 +: 8] <= rx_data;
      byte_count <= byte_count + 2'd1;
      if (byte_count == 2'd3) begin
        write_bin  <= write_bin + 2'd1;
        write_gray <= (write_bin + 2'd1) ^ ((write_bin + 2'd1) >> 1);
      end
    end
  end

  // word clock side
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_bin        <= '0;
      read_gray       <= '0;
      previous        <= '0;
      older           <= '0;
      rd_word         <= '0;
      rd_valid        <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      rd_valid        <= 1'b0;
      if (write_gray_sync != read_gray) begin
        previous  <= entry[read_bin];
        older     <= previous;
        rd_word   <= window[{1'b0, slip} +: 32];
        rd_valid  <= 1'b1;
        read_bin  <= read_bin + 2'd1;
        read_gray <= (read_bin + 2'd1) ^ ((read_bin + 2'd1) >> 1);
      end
    end
  end

  // bit slip over the newest three words, earliest bit lowest; training aligns with a slip of 32 to 63,
  // so that a window switch in tracking can move it one bit either way
  assign window = {entry[read_bin], previous, older};

endmodule
