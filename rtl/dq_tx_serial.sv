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

  logic              word_toggle;
  logic              tx_rst_first, tx_rst_n;
  logic              toggle_taken, toggle_fall, toggle_seen;
  logic              toggle_changed;
  logic [3:0]        byte_select [BITS];
  logic [BITS*8-1:0] last_byte;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) word_toggle <= 1'b0;
    else             word_toggle <= ~word_toggle;

  // the bytes leave on the falling edge of tx_clk2g, so the write side runs there
  always_ff @(negedge tx_clk2g or negedge rst_n) begin
    if (!rst_n) begin
      tx_rst_first <= 1'b0;
      tx_rst_n     <= 1'b0;
    end else begin
      tx_rst_first <= 1'b1;
      tx_rst_n     <= tx_rst_first;
    end
  end

  // The toggle is taken on the rising edge of tx_clk2g one cycle after the word edge and passes to the
  // falling edge through a flop of its own, so the word clock never meets a half cycle. The byte select
  // runs free over the four falling edges of a word and is set to byte 2 by the edge that finds the toggle
  // changed, which comes after byte 1 has gone.
  always_ff @(posedge tx_clk2g or negedge tx_rst_n)
    if (!tx_rst_n) toggle_taken <= 1'b0;
    else           toggle_taken <= word_toggle;

  assign toggle_changed = toggle_fall != toggle_seen;

  always_ff @(negedge tx_clk2g or negedge tx_rst_n) begin
    if (!tx_rst_n) begin
      toggle_fall <= 1'b0;
      toggle_seen <= 1'b0;
    end else begin
      toggle_fall <= toggle_taken;
      toggle_seen <= toggle_fall;
    end
  end

  // Each bit's eight data flops have a one-hot byte select of their own, so no net from one register
  // reaches all 128. The selects step from their own state instead of loading a shared count, because
  // Yosys merges flops that load the same value into one.
  always_ff @(negedge tx_clk2g)
    for (int i = 0; i < BITS; i++)
      if (!tx_rst_n)           byte_select[i] <= 4'b0001;
      else if (toggle_changed) byte_select[i] <= 4'b0100;
      else                     byte_select[i] <= {byte_select[i][2:0], byte_select[i][3]};

  // Bytes 0 to 2 are taken straight from wr_word on the second to fourth falling edges after the word
  // edge, so each has at least one and a half tx_clk2g cycles. Byte 3 is due after wr_word has moved on,
  // so it is held from the fourth edge. Both are loaded on every edge and take no reset.
  always_ff @(negedge tx_clk2g)
    for (int i = 0; i < BITS; i++) begin
      last_byte[i*8 +: 8] <= wr_word[i*32 + 24 +: 8];
      tx_data[i*8 +: 8]   <= {8{byte_select[i][0]}} & wr_word[i*32 +: 8]
                           | {8{byte_select[i][1]}} & wr_word[i*32 + 8 +: 8]
                           | {8{byte_select[i][2]}} & wr_word[i*32 + 16 +: 8]
                           | {8{byte_select[i][3]}} & last_byte[i*8 +: 8];
    end

endmodule
