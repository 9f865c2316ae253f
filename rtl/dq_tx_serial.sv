module dq_tx_serial #(
  parameter int BITS = 16
) (
  input  logic             word_clk,
  input  logic             word_rst_n,
  input  logic             rst_n,
  input  logic             tx_clk2g,
  input  logic [BITS*32-1:0] wr_word,
  output logic [BITS*8-1:0]  tx_data
);

  logic word_toggle;
  logic tx_rst_first, tx_rst_n;
  logic toggle_seen, toggle_last;
  logic [BITS*32-1:0] shift;
  logic [1:0] byte_index;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) word_toggle <= 1'b0;
    else             word_toggle <= ~word_toggle;

  // the whole write side runs on the falling edge of tx_clk2g, so tx_data changes there
  always_ff @(negedge tx_clk2g or negedge rst_n) begin
    if (!rst_n) begin
      tx_rst_first <= 1'b0;
      tx_rst_n     <= 1'b0;
    end else begin
      tx_rst_first <= 1'b1;
      tx_rst_n     <= tx_rst_first;
    end
  end

  // word_clk and tx_clk2g rise together: the toggle is seen on the first falling edge after a
  // word edge, and the word is loaded on the second, the middle of its word_clk cycle
  always_ff @(negedge tx_clk2g or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      byte_index  <= '0;
      shift       <= '0;
      tx_data     <= '0;
    end else begin
      toggle_seen <= word_toggle;
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        shift      <= wr_word;
        byte_index <= 2'd1;
        for (int i = 0; i < BITS; i++)
          tx_data[i*8 +: 8] <= wr_word[i*32 +: 8];
      end else begin
        byte_index <= byte_index + 2'd1;
        for (int i = 0; i < BITS; i++)
          tx_data[i*8 +: 8] <= shift[i*32 + byte_index*8 +: 8];
      end
    end
  end

endmodule
