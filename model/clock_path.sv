package clock_path;

  // sampling instant of ck0 after a forwarded-clock crossing at the source
  function automatic real strobe_ps(int code, real temp_c, real vdd_v, real step_scale);
    return params::strobe_ps[0] + step_scale * (params::strobe_ps[code] - params::strobe_ps[0])
           + params::strobe_temp_ps_per_c[code] * (temp_c - params::temp_c)
           + params::strobe_vdd_ps_per_v[code] * (vdd_v - params::vdd_v)
           + params::sample_offset_ps;
  endfunction

  // ck180 samples at the ck0 falling edge, half a period plus the duty error after ck0
  function automatic real odd_after_even_ps(int code);
    return params::ui_ps + params::ck0_duty_ps[code];
  endfunction

  function automatic int thermometer_code(logic [62:0] therm);
    return $countones(therm);
  endfunction

  function automatic bit is_thermometer(logic [62:0] therm);
    return ((therm + 63'd1) & therm) == 0;
  endfunction

endpackage
