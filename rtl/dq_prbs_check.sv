module dq_prbs_check (
  input  logic        clk,
  input  logic [31:0] word,
  input  logic        valid,
  input  logic        clear,
  input  logic        restart,
  input  logic        watch,
  input  logic        counting,
  output logic        error,
  output logic        seen_one,
  output logic [6:0]  ones_even,
  output logic [6:0]  ones_odd
);

  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] mismatch;
  logic [2:0]  even_count, odd_count;

  // bit n of x^7 + x^6 + 1 is bit n-6 xor bit n-7, checked against the received bits
  // themselves so that no seed or word alignment is needed
  assign stream = {word, history};
  always_comb
    for (int j = 0; j < 32; j++)
      mismatch[j] = stream[j + 7] ^ stream[j + 1] ^ stream[j];

  // calibration decisions: the first four even and four odd bits of each word; a calibration
  // measurement counts 16 words, so the counts reach 64 at most and need no saturation, and the
  // counts of a PRBS burst are not used
  assign even_count = {2'd0, word[0]} + {2'd0, word[2]} + {2'd0, word[4]} + {2'd0, word[6]};
  assign odd_count  = {2'd0, word[1]} + {2'd0, word[3]} + {2'd0, word[5]} + {2'd0, word[7]};

  always_ff @(posedge clk)
    if (valid) history <= word[31:25];

  // every burst clears the results before it counts, so they take no reset
  always_ff @(posedge clk) begin
    if (clear || restart) begin
      // a restart begins a new burst but keeps the errors seen since the last clear
      if (clear) error <= 1'b0;
      seen_one  <= 1'b0;
      ones_even <= '0;
      ones_odd  <= '0;
    end else begin
      if (counting && valid) begin
        seen_one  <= seen_one | (|word);
        ones_even <= ones_even + {4'd0, even_count};
        ones_odd  <= ones_odd + {4'd0, odd_count};
      end
      // while watch is set, words outside a burst are checked too
      if (valid && (watch || counting))
        error <= error | (|mismatch);
    end
  end

endmodule
