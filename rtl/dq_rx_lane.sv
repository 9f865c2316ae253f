module dq_rx_lane (
  input  logic        word_clk,
  input  logic        word_rst_n,
  input  logic        rst_n,
  input  logic        rx_clk2g,
  input  logic [7:0]  rx_data,
  input  logic [5:0]  delay_bits,
  output logic [31:0] rd_word,
  output logic        rd_valid
);

  logic        rx_rst_n;
  logic [7:0]  last_byte;
  logic [7:0]  shifted;
  logic [7:0]  held [1:4];
  logic [7:0]  slipped, slipped_held;
  logic [1:0]  byte_count, held_count;
  logic [1:0]  write_bin, held_bin;
  logic [1:0]  write_gray;
  logic [31:0] entry [4];
  logic [1:0]  write_gray_meta, write_gray_sync;
  logic [1:0]  read_bin;
  logic [1:0]  read_gray;

  dq_reset_sync rx_reset (.clk(rx_clk2g), .rst_n(rst_n), .rst_n_sync(rx_rst_n));

  // bit slip on the byte path: delay_bits[2:0] bits within the byte, then delay_bits[5:3] whole bytes.
  // delay_bits changes only during align and a window switch, where the words around the change are
  // not used, so it enters this domain without a synchroniser.
  assign shifted = 8'({rx_data, last_byte} >> (4'd8 - {1'b0, delay_bits[2:0]}));

  always_comb
    case (delay_bits[5:3])
      3'd0:    slipped = shifted;
      3'd1:    slipped = held[1];
      3'd2:    slipped = held[2];
      3'd3:    slipped = held[3];
      default: slipped = held[4];
    endcase

  // The slipped byte and its slot are registered before the fan-out into the entries, so the pins reach a
  // single register through the shift and the select. The last byte of a word therefore lands one rx_clk2g
  // cycle after the write pointer has moved, far inside the two word clocks before the entry is read.
  always_ff @(posedge rx_clk2g) begin
    last_byte    <= rx_data;
    held[1]      <= shifted;
    for (int k = 2; k <= 4; k++)
      held[k] <= held[k - 1];
    slipped_held <= slipped;
    held_count   <= byte_count;
    held_bin     <= write_bin;
    entry[held_bin][held_count * 8 +: 8] <= slipped_held;
  end

  // 8:32 into the fifo; four entries, because a word is read two to three word clocks after it is
  // written (two synchroniser flops and the read register) and must not be overwritten before
  always_ff @(posedge rx_clk2g or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      byte_count <= '0;
      write_bin  <= '0;
      write_gray <= '0;
    end else begin
      byte_count <= byte_count + 2'd1;
      if (byte_count == 2'd3) begin
        write_bin  <= write_bin + 2'd1;
        write_gray <= (write_bin + 2'd1) ^ ((write_bin + 2'd1) >> 1);
      end
    end
  end

  // word clock side; rd_word follows the next entry while rd_valid is low
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      read_bin        <= '0;
      read_gray       <= '0;
      rd_word         <= '0;
      rd_valid        <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      rd_valid        <= write_gray_sync != read_gray;
      rd_word         <= entry[read_bin];
      if (write_gray_sync != read_gray) begin
        read_bin  <= read_bin + 2'd1;
        read_gray <= (read_bin + 2'd1) ^ ((read_bin + 2'd1) >> 1);
      end
    end
  end

endmodule
