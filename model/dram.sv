package dram;

  localparam int KEPT = 4096;

  typedef enum bit [1:0] {USER = 2'd0, PRBS = 2'd1, ALIGN = 2'd2, IDLE = 2'd3} pattern_t;

  // the bench DRAM of one bit: dram_pattern sampled on word_clk rising edge m sets the word launched
  // from the first UI boundary after edge m + DRAM_LATENCY_WORDS
  class dram_bit;
    logic [6:0] prbs_state;
    noise::random_stream user_stream;
    pattern_t seen [dq_logic_pkg::DRAM_LATENCY_WORDS - 1];
    bit sent [KEPT];
    pattern_t kind [KEPT];
    longint words;

    function new(int lane, longint unsigned seed);
      prbs_state = 7'((lane * 37 + 11) % 127 + 1);
      user_stream = new(seed + 64'd1000 + 64'(lane));
      foreach (seen[i]) seen[i] = IDLE;
      foreach (sent[i]) begin
        sent[i] = 1'b1;
        kind[i] = IDLE;
      end
      words = 0;
    endfunction

    // called on word_clk rising edge number `edge_index`: launches the word of cycle edge_index + 1
    function void clock(logic [1:0] dram_pattern);
      pattern_t now = seen[0];
      longint unsigned user_bits = user_stream.next();
      for (int i = 0; i < dq_logic_pkg::DRAM_LATENCY_WORDS - 2; i++) seen[i] = seen[i + 1];
      seen[dq_logic_pkg::DRAM_LATENCY_WORDS - 2] = pattern_t'(dram_pattern);
      for (int j = 0; j < 32; j++) begin
        bit value;
        case (now)
          USER: value = user_bits[j];
          PRBS: begin
            prbs_state = dq_logic_pkg::prbs7_next(prbs_state);
            value = prbs_state[0];
          end
          ALIGN: value = dq_logic_pkg::ALIGN_WORD[j];
          default: value = 1'b1;
        endcase
        sent[int'((words * 32 + j) % KEPT)] = value;
        kind[int'((words * 32 + j) % KEPT)] = now;
      end
      words++;
    endfunction

    // bit n, launched at n*UI + phase
    function bit bit_at(longint n);
      if (n < 0) return 1'b1;
      if (n >= words * 32 || n < words * 32 - KEPT) $fatal(1, "dram: bit %0d is not held (words launched %0d)", n, words);
      return sent[int'(n % KEPT)];
    endfunction

    function pattern_t kind_at(longint n);
      if (n < 0) return IDLE;
      if (n >= words * 32 || n < words * 32 - KEPT) $fatal(1, "dram: bit %0d is not held (words launched %0d)", n, words);
      return kind[int'(n % KEPT)];
    endfunction
  endclass

endpackage
