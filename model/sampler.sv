package sampler;

  // sign and magnitude: bit 5 set raises the threshold
  function automatic int signed_trim(logic [5:0] code);
    return code[5] ? int'(code[4:0]) : -int'(code[4:0]);
  endfunction

  function automatic real trim_at(int block, int s);
    return params::trim_code_mv[block * params::TRIM_CODES + s + 31];
  endfunction

  // threshold shift of trim s at V_CM, linear between the measured V_CM and along the end segments beyond them
  function automatic real trim_shift_mv(int s, real vcm_v, real temp_c);
    int last = params::trim_vcm_v.size() - 1;
    int low = 0;
    real fraction, shift;
    while (low < last - 1 && vcm_v > params::trim_vcm_v[low + 1]) low++;
    fraction = (vcm_v - params::trim_vcm_v[low]) / (params::trim_vcm_v[low + 1] - params::trim_vcm_v[low]);
    shift = trim_at(low, s) + fraction * (trim_at(low + 1, s) - trim_at(low, s));
    return shift * (1.0 + params::trim_temp_per_c * (temp_c - params::temp_c));
  endfunction

  // loop-unrolled DFE: the other phase's last bit picks vref_hi after a 1, vref_lo after a 0
  function automatic bit dfe_select(bit previous, bit from_hi, bit from_lo, logic [1:0] force_mode);
    case (force_mode)
      2'd1: return from_hi;
      2'd2: return from_lo;
      default: return previous ? from_hi : from_lo;
    endcase
  endfunction

  class charge_steering_sampler;
    real offset_mv;
    real noise_mv;

    function new(real offset, real input_noise_mv);
      offset_mv = offset;
      noise_mv = $sqrt(input_noise_mv * input_noise_mv + params::ktc_noise_mv * params::ktc_noise_mv);
    endfunction

    function real threshold_v(real reference_v, int trim, real temp_c);
      return reference_v + (offset_mv + trim_shift_mv(trim, reference_v, temp_c)) / 1000.0;
    endfunction

    // input past the threshold after noise; inside the sensitivity the decision is a coin toss
    function bit decide(real input_v, real threshold, real noise_v, noise::random_stream stream);
      real past_mv = (input_v + noise_v - threshold) * 1000.0;
      if (past_mv > -params::sensitivity_mv && past_mv < params::sensitivity_mv) return stream.coin();
      return past_mv > 0.0;
    endfunction
  endclass

endpackage
