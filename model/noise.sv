package noise;

  // xorshift64* stream, so every lane draws its own repeatable sequence
  class random_stream;
    longint unsigned state;
    bit has_spare;
    real spare;

    function new(longint unsigned seed);
      state = seed ^ 64'h9E37_79B9_7F4A_7C15;
      if (state == 0) state = 64'h2545_F491_4F6C_DD1D;
      has_spare = 0;
      repeat (4) void'(next());
    endfunction

    function longint unsigned next();
      state ^= state >> 12;
      state ^= state << 25;
      state ^= state >> 27;
      return state * 64'h2545_F491_4F6C_DD1D;
    endfunction

    function bit coin();
      return next() >> 63;
    endfunction

    // uniform in (0, 1)
    function real uniform();
      return (real'(next() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller pair
    function real gaussian(real sigma);
      real radius, angle;
      if (has_spare) begin
        has_spare = 0;
        return sigma * spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * 3.14159265358979 * uniform();
      spare = radius * $sin(angle);
      has_spare = 1;
      return sigma * radius * $cos(angle);
    endfunction
  endclass

endpackage
