package params;

  string file_name;
  string corner;
  real vdd_v, temp_c, ui_ps, pulse_step_ps, pad_low_v, pad_high_v;
  real pulse_dq[], pulse_n1[], pulse_n2[];
  real strobe_ps[], strobe_temp_ps_per_c[], strobe_vdd_ps_per_v[], ck0_duty_ps[];
  real dac_v[];
  real dac_settle_ns, ktc_noise_mv;
  real trim_vcm_v[], trim_code_mv[];
  real trim_temp_per_c, sensitivity_mv, aperture_ps, sample_offset_ps;

  int line_of[string];

  localparam int TRIM_CODES = 63;

  function automatic void fail(string name, string reason);
    if (line_of.exists(name))
      $fatal(1, "%s line %0d: parameter %s: %s", file_name, line_of[name], name, reason);
    else
      $fatal(1, "%s: parameter %s: %s", file_name, name, reason);
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // strict decimal number: sign, digits with an optional point, optional exponent
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text.getc(0) == "+" || text.getc(0) == "-") i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void split(string line, ref string words[$]);
    int start = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      byte c = (i < line.len()) ? line.getc(i) : 8'd32;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endfunction

  function automatic bit listed(string names[$], string name);
    foreach (names[i]) if (names[i] == name) return 1;
    return 0;
  endfunction

  function automatic real number(string name, string text);
    if (!is_number(text)) fail(name, $sformatf("'%s' is not a number", text));
    return text.atoreal();
  endfunction

  function automatic real scalar(string name, string words[$]);
    if (words.size() != 2) fail(name, $sformatf("expected one value, found %0d", words.size() - 1));
    return number(name, words[1]);
  endfunction

  // an array line is its name, its length, then exactly that many values
  function automatic void vector(string name, string words[$], int least, int most, ref real values[]);
    int count;
    if (words.size() < 2) fail(name, "no length given");
    if (!is_number(words[1]) || words[1].atoreal() != real'(words[1].atoi()))
      fail(name, $sformatf("length '%s' is not a whole number", words[1]));
    count = words[1].atoi();
    if (count < least || count > most) fail(name, $sformatf("length %0d is outside %0d..%0d", count, least, most));
    if (words.size() - 2 != count) fail(name, $sformatf("length says %0d values, the line holds %0d", count, words.size() - 2));
    values = new[count];
    foreach (values[i]) values[i] = number(name, words[i + 2]);
  endfunction

  function automatic void in_range(string name, real value, real low, real high);
    if (!(value >= low && value <= high)) fail(name, $sformatf("%g is outside %g..%g", value, low, high));
  endfunction

  function automatic void rising(string name, real values[]);
    for (int i = 1; i < values.size(); i++)
      if (!(values[i] > values[i - 1])) fail(name, $sformatf("value %0d (%g) does not rise above value %0d (%g)", i, values[i], i - 1, values[i - 1]));
  endfunction

  function automatic void bounded(string name, real values[], real limit);
    foreach (values[i])
      if (!(values[i] > -limit && values[i] < limit)) fail(name, $sformatf("value %0d (%g) is not within +-%g", i, values[i], limit));
  endfunction

  function automatic void read(string path);
    string known[$] = '{"corner", "vdd_v", "temp_c", "ui_ps", "pulse_step_ps", "pad_low_v", "pad_high_v", "pulse_dq",
                        "pulse_n1", "pulse_n2", "strobe_ps", "strobe_temp_ps_per_c", "strobe_vdd_ps_per_v", "ck0_duty_ps",
                        "dac_v", "dac_settle_ns", "ktc_noise_mv", "trim_vcm_v", "trim_code_mv", "trim_temp_per_c",
                        "sensitivity_mv", "aperture_ps", "sample_offset_ps"};
    string trim_words[$];
    string line;
    string words[$];
    int fd, number_of_line;

    file_name = path;
    line_of.delete();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: the parameter file cannot be opened", path);

    // lines
    number_of_line = 0;
    while ($fgets(line, fd) != 0) begin
      string name;
      number_of_line++;
      split(line, words);
      if (words.size() == 0 || words[0].getc(0) == "#") continue;
      name = words[0];
      if (!listed(known, name)) $fatal(1, "%s line %0d: unknown parameter %s", path, number_of_line, name);
      if (line_of.exists(name)) $fatal(1, "%s line %0d: parameter %s given again (first on line %0d)", path, number_of_line, name, line_of[name]);
      line_of[name] = number_of_line;
      case (name)
        "corner": begin
          if (words.size() != 2) fail(name, "expected one word");
          corner = words[1];
        end
        "vdd_v": vdd_v = scalar(name, words);
        "temp_c": temp_c = scalar(name, words);
        "ui_ps": ui_ps = scalar(name, words);
        "pulse_step_ps": pulse_step_ps = scalar(name, words);
        "pad_low_v": pad_low_v = scalar(name, words);
        "pad_high_v": pad_high_v = scalar(name, words);
        "pulse_dq": vector(name, words, 200, 5000, pulse_dq);
        "pulse_n1": vector(name, words, 200, 5000, pulse_n1);
        "pulse_n2": vector(name, words, 200, 5000, pulse_n2);
        "strobe_ps": vector(name, words, 64, 64, strobe_ps);
        "strobe_temp_ps_per_c": vector(name, words, 64, 64, strobe_temp_ps_per_c);
        "strobe_vdd_ps_per_v": vector(name, words, 64, 64, strobe_vdd_ps_per_v);
        "ck0_duty_ps": vector(name, words, 64, 64, ck0_duty_ps);
        "dac_v": vector(name, words, 128, 128, dac_v);
        "dac_settle_ns": dac_settle_ns = scalar(name, words);
        "ktc_noise_mv": ktc_noise_mv = scalar(name, words);
        "trim_vcm_v": vector(name, words, 3, 64, trim_vcm_v);
        "trim_code_mv": trim_words = words;
        "trim_temp_per_c": trim_temp_per_c = scalar(name, words);
        "sensitivity_mv": sensitivity_mv = scalar(name, words);
        "aperture_ps": aperture_ps = scalar(name, words);
        "sample_offset_ps": sample_offset_ps = scalar(name, words);
        default: ;
      endcase
    end
    $fclose(fd);
    if (number_of_line == 0) $fatal(1, "%s: the parameter file is empty", path);

    foreach (known[i])
      if (!line_of.exists(known[i])) $fatal(1, "%s: parameter %s is missing", path, known[i]);

    // trim table length follows trim_vcm_v
    vector("trim_code_mv", trim_words, TRIM_CODES * trim_vcm_v.size(), TRIM_CODES * trim_vcm_v.size(), trim_code_mv);

    // physical ranges
    in_range("vdd_v", vdd_v, 0.5, 0.9);
    in_range("temp_c", temp_c, -40, 150);
    in_range("ui_ps", ui_ps, 62.5 - 1e-6, 62.5 + 1e-6);
    in_range("pulse_step_ps", pulse_step_ps, 0.1, 1);
    in_range("pad_low_v", pad_low_v, 0, vdd_v);
    in_range("pad_high_v", pad_high_v, 0, vdd_v);
    if (!(pad_high_v > pad_low_v + 0.1)) fail("pad_high_v", $sformatf("%g is not above pad_low_v + 0.1 V (%g)", pad_high_v, pad_low_v + 0.1));
    bounded("pulse_dq", pulse_dq, vdd_v);
    bounded("pulse_n1", pulse_n1, vdd_v);
    bounded("pulse_n2", pulse_n2, vdd_v);
    foreach (strobe_ps[i]) in_range("strobe_ps", strobe_ps[i], 0, 1000);
    rising("strobe_ps", strobe_ps);
    bounded("strobe_temp_ps_per_c", strobe_temp_ps_per_c, 2);
    bounded("strobe_vdd_ps_per_v", strobe_vdd_ps_per_v, 2000);
    bounded("ck0_duty_ps", ck0_duty_ps, 60);
    foreach (dac_v[i]) in_range("dac_v", dac_v[i], 0, vdd_v);
    rising("dac_v", dac_v);
    in_range("dac_settle_ns", dac_settle_ns, 0, 1000);
    in_range("ktc_noise_mv", ktc_noise_mv, 0, 10);
    rising("trim_vcm_v", trim_vcm_v);
    bounded("trim_code_mv", trim_code_mv, 200);
    // reversals between codes are carried as measured; the whole range must raise the threshold
    for (int block = 0; block < trim_vcm_v.size(); block++)
      if (!(trim_code_mv[block * TRIM_CODES + TRIM_CODES - 1] - trim_code_mv[block * TRIM_CODES] >= 20.0))
        fail("trim_code_mv", $sformatf("shift of code 31 does not rise 20 mV above code -31 at %g V", trim_vcm_v[block]));
    if (!(trim_temp_per_c > -0.05 && trim_temp_per_c < 0.05)) fail("trim_temp_per_c", $sformatf("%g is not within +-0.05", trim_temp_per_c));
    in_range("sensitivity_mv", sensitivity_mv, 0, 50);
    in_range("aperture_ps", aperture_ps, 0, 30);
    if (!(sample_offset_ps > -30 && sample_offset_ps < 30)) fail("sample_offset_ps", $sformatf("%g is not within +-30", sample_offset_ps));
  endfunction

  function automatic real period_ps();
    return 2.0 * ui_ps;
  endfunction

  function automatic real word_ps();
    return 32.0 * ui_ps;
  endfunction

  function automatic real sample_of(ref real values[], input real t_ps);
    real position = t_ps / pulse_step_ps;
    int index = $rtoi($floor(position));
    if (index < 0) return 0.0;
    if (index >= values.size() - 1) return values[values.size() - 1];
    return values[index] + (position - index) * (values[index + 1] - values[index]);
  endfunction

  // a pulse of another bit length from the step response, the sum of the measured pulses one UI apart;
  // the channel and driver are taken as linear, as the channel sum already does
  function automatic void stretch_pulse(ref real pulse[], input real new_ui_ps);
    real step_response[] = new[pulse.size()];
    real stretched[] = new[pulse.size()];
    foreach (step_response[i]) begin
      real t = i * pulse_step_ps;
      real sum = 0.0;
      for (int k = 0; t - k * ui_ps >= 0.0; k++) begin
        real shifted = (t - k * ui_ps) / pulse_step_ps;
        int index = $rtoi($floor(shifted));
        if (index < pulse.size() - 1) sum += pulse[index] + (shifted - index) * (pulse[index + 1] - pulse[index]);
      end
      step_response[i] = sum;
    end
    foreach (stretched[i]) begin
      real t = i * pulse_step_ps;
      stretched[i] = step_response[i] - ((t >= new_ui_ps) ? sample_of(step_response, t - new_ui_ps) : 0.0);
    end
    pulse = stretched;
  endfunction

  // a run at another data rate: the pulses are remade for the new bit length and the clocks follow ui_ps
  function automatic void set_rate(real gbps);
    real new_ui_ps;
    if (!(gbps >= 10.0 && gbps <= 25.0)) $fatal(1, "params: data rate %g Gb/s is outside 10..25", gbps);
    new_ui_ps = 1000.0 / gbps;
    stretch_pulse(pulse_dq, new_ui_ps);
    stretch_pulse(pulse_n1, new_ui_ps);
    stretch_pulse(pulse_n2, new_ui_ps);
    ui_ps = new_ui_ps;
  endfunction

endpackage
