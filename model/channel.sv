package channel;

  // GRID and RING are powers of two
  localparam int GRID = 64;
  localparam int GROUP = 8;
  localparam int HISTORY = 128;
  localparam int RING = 16;
  localparam int APERTURE_POINTS = 9;

  // partial sums of each pulse over one group of 8 bits: [source][group][grid point][byte]
  real table_ [3 * (HISTORY / GROUP) * GRID * 256];
  int groups;
  real peak_ps;

  // both pad levels of a lane moved by a fixed voltage, set by a testbench before the lanes start
  real lane_shift_v [16] = '{default: 0.0};

  // linear interpolation of a pulse sampled every pulse_step_ps from its launch edge, zero outside it
  function automatic real pulse_at(ref real pulse[], input real t_ps);
    real position = t_ps / params::pulse_step_ps;
    int index = $rtoi($floor(position));
    real fraction = position - index;
    if (index < 0 || index >= pulse.size() - 1) return 0.0;
    return pulse[index] + fraction * (pulse[index + 1] - pulse[index]);
  endfunction

  function automatic real pulse_sum(ref real pulse[], ref bit bits[], input real first_launch_ps, input bit earlier, input real t_ps);
    real ui = params::ui_ps;
    real span = pulse.size() * params::pulse_step_ps;
    int newest = $rtoi($floor((t_ps - first_launch_ps) / ui));
    int oldest = $rtoi($floor((t_ps - span - first_launch_ps) / ui));
    real sum = 0.0;
    for (int k = oldest; k <= newest; k++) begin
      bit value = (k < 0) ? earlier : (k < bits.size() ? bits[k] : earlier);
      if (value) sum += pulse_at(pulse, t_ps - (first_launch_ps + k * ui));
    end
    return sum;
  endfunction

  // v(t) = pad_low + sum_k b_k pulse_dq(t - t_k) + both neighbours, all scaled by V / vdd_v
  function automatic real pad_volts(ref bit dq[], ref bit n1[], ref bit n2[], input real dq_start_ps, input real t_ps, input real vdd);
    real sum = params::pad_low_v;
    sum += pulse_sum(params::pulse_dq, dq, dq_start_ps, 1'b1, t_ps);
    sum += pulse_sum(params::pulse_n1, n1, 0.0, 1'b0, t_ps);
    sum += pulse_sum(params::pulse_n2, n2, 0.0, 1'b0, t_ps);
    return sum * vdd / params::vdd_v;
  endfunction

  function automatic int table_index(int source, int group, int pattern, int point);
    return ((source * groups + group) * 256 + pattern) * GRID + point;
  endfunction

  // the input a sampler sees is the pad averaged over its aperture, and since the channel is linear
  // the average is taken on the pulses
  function automatic real pulse_seen(ref real pulse[], input real t_ps);
    real sum = 0.0;
    if (params::aperture_ps <= 0.0) return pulse_at(pulse, t_ps);
    for (int i = 0; i < APERTURE_POINTS; i++)
      sum += pulse_at(pulse, t_ps + params::aperture_ps * (real'(i) / (APERTURE_POINTS - 1) - 0.5));
    return sum / APERTURE_POINTS;
  endfunction

  function automatic void build_tables();
    int longest = params::pulse_dq.size();
    real step = params::ui_ps / GRID;
    real cursor [GROUP];
    if (params::pulse_n1.size() > longest) longest = params::pulse_n1.size();
    if (params::pulse_n2.size() > longest) longest = params::pulse_n2.size();
    groups = ($rtoi($ceil((longest * params::pulse_step_ps + params::aperture_ps) / params::ui_ps)) + 1 + GROUP - 1) / GROUP;
    if (groups * GROUP > HISTORY) $fatal(1, "%s: pulses of %0d samples are longer than the %0d bits the channel keeps", params::file_name, longest, HISTORY);

    for (int source = 0; source < 3; source++)
      for (int group = 0; group < groups; group++)
        for (int point = 0; point < GRID; point++) begin
          for (int i = 0; i < GROUP; i++) begin
            real t = (group * GROUP + i) * params::ui_ps + point * step;
            case (source)
              0: cursor[i] = pulse_seen(params::pulse_dq, t);
              1: cursor[i] = pulse_seen(params::pulse_n1, t);
              default: cursor[i] = pulse_seen(params::pulse_n2, t);
            endcase
          end
          for (int pattern = 0; pattern < 256; pattern++) begin
            real sum = 0.0;
            for (int i = 0; i < GROUP; i++) if (pattern[i]) sum += cursor[i];
            table_[table_index(source, group, pattern, point)] = sum;
          end
        end

    begin
      int best = 0;
      foreach (params::pulse_dq[i])
        if (params::pulse_dq[i] > params::pulse_dq[best]) best = i;
      peak_ps = best * params::pulse_step_ps;
    end
  endfunction

  // one lane's sampler input: the same sum through the aperture, kept on a grid of GRID points a UI
  // that starts at each launch edge
  class lane_channel;
    real phase_ps;
    real shift_v;
    bit [HISTORY-1:0] history [3];
    longint newest;
    int bases [RING][3 * HISTORY / GROUP];
    real rows [RING][GRID];
    bit [GRID-1:0] done [RING];

    function new(real phase, real shift = 0.0);
      phase_ps = phase;
      shift_v = shift;
      newest = -HISTORY - 1;
      foreach (history[i]) history[i] = '0;
    endfunction

    // bits launched at newest*UI + phase; grid points are summed when first asked for
    function void push(bit dq, bit n1, bit n2);
      int slot;
      history[0] = {history[0][HISTORY-2:0], dq};
      history[1] = {history[1][HISTORY-2:0], n1};
      history[2] = {history[2][HISTORY-2:0], n2};
      newest++;
      slot = slot_of(newest);
      for (int source = 0; source < 3; source++)
        for (int group = 0; group < groups; group++)
          bases[slot][source * groups + group] = table_index(source, group, int'(history[source][group * GROUP +: GROUP]), 0);
      done[slot] = '0;
    endfunction

    function int slot_of(longint unit);
      return int'(unit & (RING - 1));
    endfunction

    function real point(longint unit, int index);
      int slot = slot_of(unit);
      real sum;
      if (done[slot][index]) return rows[slot][index];
      sum = params::pad_low_v;
      for (int k = 0; k < 3 * groups; k++) sum += table_[bases[slot][k] + index];
      rows[slot][index] = sum;
      done[slot][index] = 1'b1;
      return sum;
    endfunction

    // the UI whose grid holds t
    function longint needed(real t_ps);
      return longint'($floor((t_ps - phase_ps) / params::ui_ps)) + 1;
    endfunction

    function real seen(real t_ps, real vdd);
      real position = (t_ps - phase_ps) / params::ui_ps * GRID;
      longint index = longint'($floor(position));
      real fraction = position - index;
      longint unit = index >>> 6;
      longint next_index = index + 1;
      longint next_unit = next_index >>> 6;
      real here, there;
      if (next_unit > newest || unit <= newest - RING)
        $fatal(1, "channel: %0.3f ps is outside the %0d UI held (newest UI %0d)", t_ps, RING, newest);
      here = point(unit, int'(index & (GRID - 1)));
      there = point(next_unit, int'(next_index & (GRID - 1)));
      return (here + fraction * (there - here)) * vdd / params::vdd_v + shift_v;
    endfunction
  endclass

endpackage
