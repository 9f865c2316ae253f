package ref_dac;

  function automatic real target_v(int code, real vdd);
    return params::dac_v[code] * vdd / params::vdd_v;
  endfunction

  // one tap: the string follows the supply at once, a code change settles with dac_settle_ns
  class dac_output;
    int code;
    real changed_ps;
    real residue_v;

    function new(int first_code);
      code = first_code;
      changed_ps = 0.0;
      residue_v = 0.0;
    endfunction

    function real volts(real t_ps, real vdd);
      real tau_ps = params::dac_settle_ns * 1000.0;
      if (tau_ps <= 0.0 || t_ps <= changed_ps) return target_v(code, vdd) + (tau_ps <= 0.0 ? 0.0 : residue_v);
      return target_v(code, vdd) + residue_v * $exp(-(t_ps - changed_ps) / tau_ps);
    endfunction

    function void set(int new_code, real t_ps, real vdd);
      real now_v;
      if (new_code == code) return;
      now_v = volts(t_ps, vdd);
      code = new_code;
      changed_ps = t_ps;
      residue_v = now_v - target_v(new_code, vdd);
    endfunction
  endclass

endpackage
