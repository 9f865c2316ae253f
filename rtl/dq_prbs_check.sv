module dq_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  input  logic        valid,
  input  logic        clear,
  input  logic        restart,
  input  logic        watch,
  input  logic        count_en,
  input  logic [10:0] limit,
  output logic [10:0] words,
  output logic        error,
  output logic [15:0] ones,
  output logic [6:0]  ones_even,
  output logic [6:0]  ones_odd
);

  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] mismatch;
  logic [4:0]  even_count, odd_count;

  // bit n of x^7 + x^6 + 1 is bit n-6 xor bit n-7, checked against the received bits
  // themselves so that no seed or word alignment is needed
  assign stream = {word, history};
  always_comb
    for (int j = 0; j < 32; j++)
      mismatch[j] = stream[j + 7] ^ stream[j + 1] ^ stream[j];

  always_comb begin
    even_count = '0;
    odd_count  = '0;
    for (int j = 0; j < 32; j += 2) begin
      even_count = even_count + {4'd0, word[j]};
      odd_count  = odd_count + {4'd0, word[j + 1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= '0;
      words     <= '0;
      error     <= 1'b0;
      ones      <= '0;
      ones_even <= '0;
      ones_odd  <= '0;
    end else begin
      if (valid)
        history <= word[31:25];

      if (clear) begin
        words     <= '0;
        error     <= 1'b0;
        ones      <= '0;
        ones_even <= '0;
        ones_odd  <= '0;
      end else begin
        // a restart begins a new burst but keeps the errors seen since the last clear
        if (restart) begin
          words     <= '0;
          ones      <= '0;
          ones_even <= '0;
          ones_odd  <= '0;
        end else if (count_en && valid && words < limit) begin
          words <= words + 11'd1;
          ones  <= ones + {11'd0, even_count} + {11'd0, odd_count};
          ones_even <= (ones_even > 7'd111) ? 7'd127 : ones_even + {2'd0, even_count};
          ones_odd  <= (ones_odd > 7'd111) ? 7'd127 : ones_odd + {2'd0, odd_count};
        end
        // while watch is set, words outside a burst are checked too
        if (valid && (watch || (count_en && !restart && words < limit)))
          error <= error | (|mismatch);
      end
    end
  end

endmodule
