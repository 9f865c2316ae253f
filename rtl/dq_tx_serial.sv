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

  logic       word_toggle;
  logic       tx_rst_first, tx_rst_n;
  logic       toggle_seen, toggle_last;
  logic [1:0] byte_count, byte_index;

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

  // word_clk and tx_clk2g rise together, so the toggle is seen on the first falling edge after a word
  // edge and found changed on the second, which sends byte 1. The bytes are taken straight from wr_word,
  // which holds for the whole word clock, on its four falling edges, so every bit of one word leaves on
  // the same edge.
  assign byte_index = (toggle_seen != toggle_last) ? 2'd1 : byte_count;

  always_ff @(negedge tx_clk2g or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      toggle_seen <= 1'b0;
      toggle_last <= 1'b0;
      byte_count  <= '0;
    end else begin
      toggle_seen <= word_toggle;
      toggle_last <= toggle_seen;
      byte_count  <= byte_index + 2'd1;
    end
  end

  // loaded on every edge, so it takes no reset
  always_ff @(negedge tx_clk2g)
    for (int i = 0; i < BITS; i++)
      tx_data[i*8 +: 8] <= wr_word[i*32 + byte_index*8 +: 8];

endmodule
