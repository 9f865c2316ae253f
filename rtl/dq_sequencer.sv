module dq_sequencer
  import dq_logic_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,

  input  logic              start,
  input  logic              track_en,
  input  logic              write_mode,
  input  logic [5:0]        h1_reg,
  input  logic [6:0]        vref_reg,
  input  logic [10:0]       burst_words,
  input  logic [5:0]        settle_words,
  input  logic [15:0]       track_interval,
  input  logic [3:0]        probe_codes,
  input  logic [7:0]        margin,
  input  logic [4:0]        scan_raise,
  input  logic [9*5-1:0]    timeout,

  input  logic [BITS-1:0]    at_target,
  input  logic [BITS-1:0]    pass,
  input  logic [BITS-1:0]    pass_inside,
  input  logic [BITS-1:0]    pass_outside,
  input  logic [BITS*7-1:0]  ones_even,
  input  logic [BITS*7-1:0]  ones_odd,
  input  logic [BITS-1:0]    aligned,
  input  logic [BITS-1:0]    rd_valid,
  input  logic [BITS*6-1:0]  trim_selected,
  input  logic [BITS*7-1:0]  slip,

  output logic [BITS-1:0]    head_bit,
  output logic               load_target,
  output logic               load_dac,
  output logic [3:0]         load_trim,
  output logic               load_slip,
  output logic               load_probe,
  output logic [5:0]         next_probe,
  output logic               probe_step,
  output logic signed [4:0]  probe_offset,
  output logic               capture_inside,
  output logic               capture_outside,
  output logic [5:0]         next_target,
  output logic [6:0]         next_hi,
  output logic [6:0]         next_lo,
  output logic [11:0]        next_trim,
  output logic [6:0]         next_slip,
  output logic [1:0]         trim_select,

  output logic              count_clear,
  output logic              count_restart,
  output logic              count_watch,
  output logic              counting,

  output logic              cal_enable,
  output logic [1:0]        force_pair,
  output logic [1:0]        dram_pattern,
  output logic              busy,
  output logic              done,
  output logic              fail,
  output logic              track_active,
  output logic              probe_active,
  output logic              idle_gap,
  output logic [31:0]       status,

  input  logic [3:0]        bit_select,
  input  logic [3:0]        bit_field,
  input  logic [6:0]        bit_datapath_value,
  output logic [31:0]       bit_value
);

  // state of one bit, kept in a ring that turns once every 16 word clocks; the engine reads and
  // rewrites the bit at the head, so that every bit passes through the same arithmetic in turn
  typedef struct packed {
    logic [5:0]        centre;
    logic [6:0]        vref;
    logic [5:0]        h1;
    logic [3:0]        cal_fail;
    logic signed [7:0] left;
    logic signed [7:0] right;
    logic [6:0]        vref_low;
    logic [6:0]        vref_high;
    logic [8:0]        flags;
    // both like edges of a pair lie inside the range, so the codes per UI never exceed 63
    logic [5:0]        ui;
    logic [6:0]        count_a;
    logic [6:0]        count_b;
    logic              mark_a;
    logic              mark_b;
    logic              mark_c;
    logic              jumped;
    logic              dirty;
    logic [1:0]        way;
  } bit_state_t;

  typedef enum logic [4:0] {
    W_NONE, W_PRELOAD,
    W_CAL_BEGIN, W_CAL_STEP,
    W_SCAN_BEGIN, W_SCAN_STEP, W_SCAN_END,
    W_VREF_BEGIN, W_VREF_STEP, W_VREF_END, W_H1_END,
    W_ALIGN_BEGIN, W_ALIGN, W_TRAIN_END,
    W_PROBE_START, W_PROBE_SET, W_PROBE_INSIDE, W_PROBE_OUTSIDE,
    W_GAP_FIRST, W_GAP_EVAL,
    W_UPDATE, W_SWITCH
  } walk_t;

  typedef enum logic [5:0] {
    S_IDLE, S_PRELOAD,
    S_CAL_START, S_CAL_MEASURE, S_CAL_CHECK, S_CAL_NEXT,
    S_SCAN_START, S_SCAN_MEASURE, S_SCAN_EVAL, S_SCAN_NEXT, S_SCAN_ANALYSED,
    S_VREF_START, S_VREF_MEASURE, S_VREF_EVAL, S_VREF_NEXT,
    S_H1_NEXT, S_H1_DONE,
    S_ALIGN_START, S_ALIGN_RUN, S_ALIGN_CHECK,
    S_TRAIN_END,
    S_TRACK_WAIT, S_EVENT_START,
    S_PROBE_SIDE, S_PROBE_REACH, S_PROBE_ARM, S_PROBE_STEPPED, S_PROBE_INSIDE_MEASURE, S_PROBE_INSIDE,
    S_PROBE_OUTSIDE_STEPPED, S_PROBE_OUTSIDE_MEASURE, S_PROBE_OUTSIDE, S_PROBE_CAPTURED, S_PROBE_TURN,
    S_GAP_START, S_GAP_MEASURED, S_GAP_CHECK,
    S_EVENT_END, S_EVENT_USER, S_EVENT_CLOSE,
    S_UPDATE_DONE, S_SWITCH_ON,
    S_WALK, S_MEAS_MOVE, S_MEAS_SETTLE, S_MEAS_COUNT, S_WAIT,
    S_TIMEOUT
  } state_t;

  localparam logic [1:0] SCAN_FIRST    = 2'd0;
  localparam logic [1:0] SCAN_RAISED   = 2'd1;
  localparam logic [1:0] SCAN_H1       = 2'd2;
  localparam logic [1:0] SCAN_RECENTRE = 2'd3;

  localparam logic [1:0] EVENT_DELAY = 2'd0;
  localparam logic [1:0] EVENT_VREF  = 2'd1;
  localparam logic [1:0] EVENT_GAP   = 2'd2;

  localparam logic [5:0] H1_MAX = 6'd40;
  localparam int H1_CANDIDATES = 2 * H1_SPAN + 1;

  bit_state_t ring [BITS];
  bit_state_t head, head_next;
  logic [3:0] phase;

  state_t state, walk_return, meas_return, wait_return;
  walk_t  walk_op;
  logic [4:0]  walk_left;
  logic        walk_all, walk_any;
  logic        all_term, any_term;

  // control state
  logic [3:0]  step;
  logic        timed_out;
  logic [3:0]  timeout_step;
  logic [24:0] step_timer;
  logic [3:0]  timer_step;
  logic [10:0] meas_words;
  logic [10:0] words;
  logic        count_en;
  logic [7:0]  wait_count;
  logic [15:0] interval_count;
  logic        cal_pair;
  logic signed [5:0] cal_step;
  logic        cal_failure_any;
  logic [5:0]  scan_code;
  logic [1:0]  scan_kind;
  logic [6:0]  vref_scan, vref_first, vref_last;
  logic [1:0]  h1_index;
  logic [5:0]  h1_base, h1_try;
  logic [1:0]  event_index;
  logic [1:0]  delay_count;
  logic        gap_next;
  logic        delay_event;
  logic        right_side;
  logic        switching;
  logic [1:0]  gap_sampler;
  logic [2:0]  gap_steps;
  logic        tracking;
  logic [1:0]  pattern;
  logic        dac_moved;
  logic        meas_keep;

  // the bit at the head
  logic              head_pass, head_inside;
  logic [6:0]        head_count_e, head_count_o;
  logic              head_failed;
  logic signed [5:0] head_trim;
  logic [6:0]        head_slip;

  assign head        = ring[BITS-1];
  assign trim_select = gap_sampler;

  // trims travel to the bits as sign and magnitude, bit 5 raising the threshold
  function automatic logic [5:0] trim_code(input logic signed [5:0] value);
    return (value < 0) ? {1'b0, 5'(-value)} : {1'b1, value[4:0]};
  endfunction

  function automatic logic signed [5:0] trim_value(input logic [5:0] code);
    return code[5] ? $signed({1'b0, code[4:0]}) : -$signed({1'b0, code[4:0]});
  endfunction

  // the field of the bit that a one-hot select names
  function automatic logic pick(input logic [BITS-1:0] values, input logic [BITS-1:0] select);
    return |(values & select);
  endfunction

  function automatic logic [6:0] pick_field(input logic [BITS*7-1:0] values, input logic [BITS-1:0] select);
    logic [6:0] found;
    found = '0;
    for (int i = 0; i < BITS; i++)
      found |= select[i] ? values[i*7 +: 7] : 7'd0;
    return found;
  endfunction

  function automatic logic [5:0] pick_trim(input logic [BITS*6-1:0] values, input logic [BITS-1:0] select);
    logic [5:0] found;
    found = '0;
    for (int i = 0; i < BITS; i++)
      found |= select[i] ? values[i*6 +: 6] : 6'd0;
    return found;
  endfunction

  function automatic logic [5:0] clamp_code(input logic signed [9:0] code);
    if (code < 0)       return 6'd0;
    else if (code > 63) return 6'd63;
    else                return code[5:0];
  endfunction

  function automatic logic signed [7:0] clamp_edge(input logic signed [9:0] code);
    if (code < -10'sd128)     return -8'sd128;
    else if (code > 10'sd127) return 8'sd127;
    else                      return code[7:0];
  endfunction

  function automatic logic [6:0] clamp_vref(input logic signed [9:0] level, input logic [5:0] spread);
    logic signed [9:0] low, high;
    low  = $signed({4'd0, spread});
    high = 10'sd127 - $signed({4'd0, spread});
    if (level < low)       return low[6:0];
    else if (level > high) return high[6:0];
    else                   return level[6:0];
  endfunction

  function automatic logic signed [9:0] wide(input logic [6:0] value);
    return $signed({3'd0, value});
  endfunction

  // ref_dac taps Vref + h1 and Vref - h1, held inside the DAC
  function automatic logic [13:0] dac_codes(input logic [6:0] level, input logic [5:0] spread);
    logic [6:0] hi, lo;
    hi = ({1'b0, level} + {2'd0, spread} > 8'd127) ? 7'd127 : level + {1'b0, spread};
    lo = ({1'b0, level} < {2'd0, spread}) ? 7'd0 : level - {1'b0, spread};
    return {hi, lo};
  endfunction

  // The ring moves one place every word clock whatever the walk does, so ring[BITS-2] is the head of the
  // next clock. Everything below depends only on that bit's own fields, PROBE_CODES, MARGIN, SCAN_RAISE
  // and right_side, so it is worked out a clock ahead and registered, and at the head it equals what the
  // same logic would give on the head itself. The engine therefore acts on a write of PROBE_CODES or
  // SCAN_RAISE one word clock late (probe_codes_q). right_side is read only by the walks that follow
  // S_PROBE_ARM, S_PROBE_INSIDE, S_PROBE_OUTSIDE and S_PROBE_CAPTURED, none of which changes it, and the
  // probe start is worked out for both sides because right_side is cleared as that walk begins.
  typedef struct packed {
    logic              failed;
    logic              window_valid;
    logic              window_margin;
    logic              window_wider;
    logic [6:0]        window_width;
    logic signed [7:0] scan_left;
    logic signed [7:0] scan_right;
    logic [5:0]        scan_centre;
    logic signed [7:0] inward_left;
    logic signed [7:0] inward_right;
    logic [5:0]        inward_centre;
    logic signed [7:0] wider_left;
    logic signed [7:0] wider_right;
    logic signed [7:0] switch_left;
    logic signed [7:0] switch_right;
    logic [5:0]        switch_centre;
    logic [1:0]        update_way;
    logic [5:0]        update_centre;
    logic              update_dirty;
    logic              vref_found;
    logic [6:0]        vref_middle;
    logic [7:0]        vref_best;
    logic [6:0]        level_set;
    logic [6:0]        level_inside;
    logic [13:0]       dac_held;
    logic [13:0]       dac_raised;
    logic [13:0]       dac_middle;
    logic [5:0]        target_set;
    logic [5:0]        target_inside;
    logic [6:0]        kept_low, kept_high, kept_vref;
    logic [6:0]        wider_low, wider_high, wider_vref;
    logic [5:0]        probe_left, probe_right, probe_inward;
    logic              shift_left, shift_right, shift_inward;
  } view_t;

  view_t      view, view_next;

  // The window of a bit is worked out in two stages further back in the ring, its edges and margin on
  // ring[BITS-4] and the copy farthest inside the range on ring[BITS-3], and reaches the view with it. The
  // engine therefore acts on a write of MARGIN three word clocks late.
  typedef struct packed {
    logic signed [9:0] high;
    logic signed [9:0] middle;
    logic signed [9:0] width;
    logic signed [9:0] shift;
    logic [6:0]        margin_codes;
  } window_t;

  window_t window, window_next, edges, edges_next;
  logic signed [9:0] edges_ui, edges_ui_next;
  logic [3:0] probe_codes_q;

  // probe edge: moved by a UI where its probes would leave the range
  function automatic logic [6:0] probe_edge(input logic signed [9:0] edge_code, input logic [5:0] ui,
                                            input logic [3:0] codes);
    logic signed [9:0] shift;
    shift = '0;
    if (edge_code - $signed({6'd0, codes}) < 0)       shift = wide({1'b0, ui});
    else if (edge_code + $signed({6'd0, codes}) > 63) shift = -wide({1'b0, ui});
    return {shift != 0, clamp_code(edge_code + shift)};
  endfunction

  // vref edges and working level after an outside probe; a failed inside probe moves all three
  function automatic logic [20:0] vref_moved(input bit_state_t b, input logic pass_in, input logic pass_out,
                                             input logic side, input logic [3:0] codes);
    logic signed [9:0] low, high, next, middle, inward;
    inward = side ? -$signed({6'd0, codes}) : $signed({6'd0, codes});
    low    = wide(b.vref_low);
    high   = wide(b.vref_high);
    next   = wide(b.vref);
    if (!pass_in) begin
      low  = low + inward;
      high = high + inward;
      next = next + inward;
    end else if (pass_out) begin
      if (side) high = high + 10'sd1;
      else      low  = low - 10'sd1;
    end
    middle = (low + high) >>> 1;
    if (pass_in) begin
      if (middle > next)      next = next + 10'sd1;
      else if (middle < next) next = next - 10'sd1;
    end
    return {clamp_vref(low, 6'd0), clamp_vref(high, 6'd0), clamp_vref(next, b.h1)};
  endfunction

  always_comb begin
    bit_state_t        b;
    logic signed [9:0] left, right, ui;
    logic [13:0]       margin_product;
    window_t           w;
    b     = ring[BITS-4];
    ui    = wide({1'b0, b.ui});
    left  = $signed({{2{b.left[7]}}, b.left});
    right = $signed({{2{b.right[7]}}, b.right});

    // codes per UI times MARGIN / 256, rounded up
    margin_product = b.ui * margin;
    w.margin_codes = 7'((15'(margin_product) + 15'd255) >> 8);

    // a right edge below the left one belongs to the window before, so it is moved up by one UI
    w.high   = (right < left) ? right + ui : right;
    w.width  = w.high - left;
    w.middle = (left + w.high) >>> 1;
    w.shift  = '0;
    edges_next    = w;
    edges_ui_next = ui;
  end

  // of the copies of the window one UI apart, the one whose centre lies farthest inside the range is taken
  always_comb begin
    logic signed [9:0] ui, best_depth;
    window_t           w;
    w  = edges;
    ui = edges_ui;
    best_depth = -10'sd256;
    for (int n = -2; n <= 1; n++) begin
      logic signed [9:0] offset, candidate, depth;
      offset    = (n == -2) ? -(ui <<< 1) : (n == -1) ? -ui : (n == 0) ? 10'sd0 : ui;
      candidate = w.middle + offset;
      depth     = (candidate < 10'sd63 - candidate) ? candidate : 10'sd63 - candidate;
      if (depth > best_depth) begin
        best_depth = depth;
        w.shift    = offset;
      end
    end
    window_next = w;
  end

  always_comb begin
    bit_state_t        b;
    logic [6:0]        margin_codes;
    logic signed [9:0] left, right, centre, ui, codes, inward, middle, switch_step;
    view_t             v;
    b     = ring[BITS-2];
    ui    = wide({1'b0, b.ui});
    codes = $signed({6'd0, probe_codes});
    left  = $signed({{2{b.left[7]}}, b.left});
    right = $signed({{2{b.right[7]}}, b.right});
    centre = $signed({4'd0, b.centre});

    v.failed = b.flags[BIT_STATUS_NO_WINDOW] || b.flags[BIT_STATUS_NO_VREF]
               || b.flags[BIT_STATUS_NO_ALIGN] || b.flags[BIT_STATUS_NO_UI];

    margin_codes    = window.margin_codes;
    v.window_valid  = !b.left[7] && !b.right[7] && b.ui != 6'd0;
    v.window_margin = (window.width >>> 1) >= wide(margin_codes);
    v.window_wider  = v.window_valid && window.width > wide(b.count_b);
    v.window_width  = 7'(window.width);
    v.scan_left     = clamp_edge(left + window.shift);
    v.scan_right    = clamp_edge(window.high + window.shift);
    v.scan_centre   = clamp_code(window.middle + window.shift);

    // moves after an outside delay probe: PROBE_CODES away from a failed edge, or one code out
    inward          = right_side ? -codes : codes;
    v.inward_left   = clamp_edge(left + inward);
    v.inward_right  = clamp_edge(right + inward);
    v.inward_centre = clamp_code(centre + inward);
    v.wider_left    = clamp_edge(left - 10'sd1);
    v.wider_right   = clamp_edge(right + 10'sd1);

    // window switch by one UI
    switch_step     = (b.way == 2'd1) ? ui : -ui;
    v.switch_left   = clamp_edge(left + switch_step);
    v.switch_right  = clamp_edge(right + switch_step);
    v.switch_centre = clamp_code(((left + right) >>> 1) + switch_step);

    // update after a delay event: one code toward the window middle, unless the strobe has just moved away
    // from a failed edge; a middle more than the margin beyond the range is followed into the window one UI
    // away
    middle          = (left + right) >>> 1;
    v.update_way    = '0;
    v.update_centre = b.centre;
    v.update_dirty  = b.dirty;
    if (!v.failed && b.dirty) begin
      if (middle < -wide(margin_codes) && middle + ui <= 10'sd63)
        v.update_way = 2'd1;
      else if (middle > 10'sd63 + wide(margin_codes) && middle - ui >= 10'sd0)
        v.update_way = 2'd2;
      v.update_dirty = 1'b0;
      if (!b.jumped) begin
        if (middle > centre && b.centre != 6'd63) begin
          v.update_centre = b.centre + 6'd1;
          v.update_dirty  = 1'b1;
        end else if (middle < centre && b.centre != 6'd0) begin
          v.update_centre = b.centre - 6'd1;
          v.update_dirty  = 1'b1;
        end
      end
    end

    // vref window
    v.vref_found  = b.vref_high >= b.vref_low;
    v.vref_middle = 7'(({1'b0, b.vref_low} + {1'b0, b.vref_high}) >> 1);
    v.vref_best   = v.vref_found ? {1'b0, b.vref_high} - {1'b0, b.vref_low} + 8'd1 : 8'd0;

    // ref_dac taps as they stand, for the raised scan and at the middle of the vref window
    v.dac_held   = dac_codes(b.vref, b.h1);
    v.dac_raised = dac_codes(clamp_vref(wide(b.vref) + $signed({5'd0, scan_raise}), b.h1), b.h1);
    v.dac_middle = dac_codes(v.vref_middle, b.h1);

    // probes PROBE_CODES inside and outside an edge; a vref probe keeps both thresholds inside the DAC
    v.level_set     = clamp_vref(wide(right_side ? b.vref_high : b.vref_low) + (right_side ? -codes : codes), b.h1);
    v.level_inside  = clamp_vref(wide(right_side ? b.vref_high : b.vref_low) + (right_side ? codes : -codes), b.h1);
    v.target_set    = clamp_code(wide(b.count_a) + (right_side ? -codes : codes));
    v.target_inside = clamp_code(wide(b.count_a) + (right_side ? codes : -codes));
    {v.kept_low, v.kept_high, v.kept_vref}    = vref_moved(b, b.mark_b || v.failed, 1'b0, right_side, probe_codes);
    {v.wider_low, v.wider_high, v.wider_vref} = vref_moved(b, b.mark_b, 1'b1, right_side, probe_codes);

    // probe edges: the left or right edge as they stand, and the right edge after a failed inside probe
    // of the left edge
    {v.shift_left, v.probe_left}     = probe_edge(left, b.ui, probe_codes);
    {v.shift_right, v.probe_right}   = probe_edge(right, b.ui, probe_codes);
    {v.shift_inward, v.probe_inward} = probe_edge($signed({{2{v.inward_right[7]}}, v.inward_right}), b.ui,
                                                  probe_codes);
    view_next = v;
  end

  // The checker results and the trim of the next head are taken a clock ahead as well. The checkers change
  // only while a burst is counted, and every walk that reads them starts at least one clock after the count
  // has ended. The inside probe's result is captured long before the walk that reads it. A bit's trims and
  // slip change only while it is at the head of a walk, and trim_select only outside walks. The outside
  // probe's result is read at the head, because the walk that reads it starts on the clock at which it is
  // captured.
  logic [BITS-1:0] next_bit;
  logic [6:0]      next_slip_code;
  logic            next_swapped;
  assign next_bit       = {head_bit[BITS-2:0], head_bit[BITS-1]};
  assign next_slip_code = pick_field(slip, next_bit);
  assign next_swapped   = next_slip_code[0];

  always_ff @(posedge clk) begin
    edges         <= edges_next;
    edges_ui      <= edges_ui_next;
    window        <= window_next;
    view          <= view_next;
    probe_codes_q <= probe_codes;
    head_trim     <= trim_value(pick_trim(trim_selected, next_bit));
    head_pass     <= pick(pass, next_bit);
    head_inside   <= pick(pass_inside, next_bit);
    head_slip     <= next_slip_code;
    // the slip shifts even stream bits onto odd word bits
    head_count_e  <= next_swapped ? pick_field(ones_odd, next_bit) : pick_field(ones_even, next_bit);
    head_count_o  <= next_swapped ? pick_field(ones_even, next_bit) : pick_field(ones_odd, next_bit);
  end

  assign head_failed = view.failed;

  // trim codes one step either side of the calibration step and of the head's trim
  logic [5:0] cal_down, cal_up, trim_down, trim_up;
  assign cal_down  = trim_code(cal_step - 6'sd1);
  assign cal_up    = trim_code(cal_step + 6'sd1);
  assign trim_down = trim_code(head_trim - 6'sd1);
  assign trim_up   = trim_code(head_trim + 6'sd1);

  // results of the two delay probes of the head bit
  logic delay_pass_in, delay_pass_out;
  assign delay_pass_in  = head_inside || head_failed;
  assign delay_pass_out = pick(pass_outside, head_bit) && !head_failed;

  // ref_dac taps of every level that a walk can send, worked out beside the walk's choice among them
  logic [13:0] dac_preload, dac_held, dac_h1_try, dac_raised, dac_scan, dac_scan_next, dac_middle;
  logic [13:0] dac_set, dac_inside, dac_kept, dac_wider;
  assign dac_preload   = dac_codes(vref_reg, h1_reg);
  assign dac_held      = view.dac_held;
  assign dac_h1_try    = dac_codes(head.vref, h1_try);
  assign dac_raised    = view.dac_raised;
  assign dac_scan      = dac_codes(vref_scan, head.h1);
  assign dac_scan_next = dac_codes(vref_scan + 7'd1, head.h1);
  assign dac_middle    = view.dac_middle;
  assign dac_set       = dac_codes(view.level_set, head.h1);
  assign dac_inside    = dac_codes(view.level_inside, head.h1);
  assign dac_kept      = dac_codes(view.kept_vref, head.h1);
  assign dac_wider     = dac_codes(view.wider_vref, head.h1);

  // per-bit arithmetic of the walk, on the bit at the head
  always_comb begin
    bit_state_t n;
    logic [13:0]       dac;
    logic              set_dac;
    logic [6:0]        count, previous;
    logic              majority, finished;
    logic [1:0]        sampler;
    logic [3:0]        cal_fail_next;
    logic [11:0]       trim_next;
    n           = head;
    cal_fail_next = head.cal_fail;
    count       = '0;
    previous    = '0;
    majority    = 1'b0;
    finished    = 1'b0;
    sampler     = '0;
    all_term    = 1'b1;
    any_term    = 1'b0;
    set_dac     = 1'b0;
    dac         = dac_held;
    next_target = head.centre;
    trim_next   = {2{trim_code(6'sd0)}};
    next_slip   = head_slip;
    load_target = '0;
    load_dac    = '0;
    load_trim   = '0;
    load_slip   = '0;
    load_probe  = '0;
    next_probe  = '0;

    case (walk_op)

      W_PRELOAD: begin
        n.vref      = vref_reg;
        n.h1        = h1_reg;
        n.centre    = '0;
        n.cal_fail  = '0;
        n.left      = '0;
        n.right     = '0;
        n.vref_low  = '0;
        n.vref_high = '0;
        n.flags     = '0;
        n.ui        = '0;
        n.count_a   = '0;
        n.count_b   = '0;
        n.mark_a    = 1'b0;
        n.mark_b    = 1'b0;
        n.mark_c    = 1'b0;
        n.jumped    = 1'b0;
        n.dirty     = 1'b0;
        n.way       = '0;
        dac         = dac_preload;
        set_dac     = 1'b1;
        next_target = '0;
        next_slip   = SLIP_START;
        load_target = 1'b1;
        load_trim = 4'hF;
        load_slip = 1'b1;
      end

      // calibration of one pair: sampler {k, cal_pair} with k = 0 for e and 1 for o
      W_CAL_BEGIN: begin
        n.mark_a = 1'b0;
        n.mark_b = 1'b0;
        set_dac  = 1'b1;
        trim_next = {2{trim_code(-6'sd31)}};
        load_trim[{1'b0, cal_pair}] = 1'b1;
        load_trim[{1'b1, cal_pair}] = 1'b1;
      end

      // the flip is the first step whose majority is 0 after a majority of 1; the sampler ends on
      // whichever of the two codes around it has its count nearer 32
      W_CAL_STEP: begin
        for (int k = 0; k < 2; k++) begin
          count    = (k == 0) ? head_count_e : head_count_o;
          previous = (k == 0) ? head.count_a : head.count_b;
          finished = (k == 0) ? head.mark_a : head.mark_b;
          majority = count > 7'd32;
          sampler  = {1'(k), cal_pair};
          if (!finished) begin
            if (cal_step == -6'sd31 && !majority) begin
              finished            = 1'b1;
              cal_fail_next[sampler] = 1'b1;
            end else if (!majority) begin
              finished            = 1'b1;
              cal_fail_next[sampler] = 1'b0;
              // the count is at most 32 and the one before above it, so their sum tells which lies nearer
              if ({1'b0, count} + {1'b0, previous} <= 8'd64) begin
                trim_next[k*6 +: 6] = cal_down;
                load_trim[sampler] = 1'b1;
              end
            end else if (cal_step == 6'sd31) begin
              finished            = 1'b1;
              cal_fail_next[sampler] = 1'b1;
            end else begin
              trim_next[k*6 +: 6] = cal_up;
              load_trim[sampler] = 1'b1;
            end
          end
          if (k == 0) begin
            n.mark_a  = finished;
            n.count_a = count;
          end else begin
            n.mark_b  = finished;
            n.count_b = count;
          end
        end
        n.cal_fail = cal_fail_next;
        all_term = n.mark_a && n.mark_b;
        any_term = |cal_fail_next;
      end

      // delay scans: edges are the first and last codes of passing runs; like edges MIN_CODES_PER_UI
      // or more apart give the codes per UI, the mean of a left and a right pair where both are found
      W_SCAN_BEGIN: begin
        n.mark_a    = 1'b0;
        n.mark_b    = 1'b0;
        n.mark_c    = 1'b0;
        n.count_a   = '0;
        if (scan_kind == SCAN_RAISED) begin
          n.vref_low  = 7'd127;
          n.vref_high = 7'd127;
        end else begin
          n.left  = -8'sd1;
          n.right = -8'sd1;
        end
        if (scan_kind == SCAN_FIRST) n.ui = '0;
        dac = (scan_kind == SCAN_RAISED) ? dac_raised : (scan_kind == SCAN_H1) ? dac_h1_try : dac_held;
        set_dac     = 1'b1;
        next_target = '0;
        load_target = 1'b1;
      end

      W_SCAN_STEP: begin
        logic       rising, closing, learn, raised, left_valid, right_valid;
        logic [6:0] run_start, run_end;
        logic signed [9:0] left_code, right_code;
        rising    = head_pass && !head.mark_a;
        closing   = (!head_pass && head.mark_a) || (head_pass && scan_code == 6'd63);
        run_start = rising ? {1'b0, scan_code} : head.count_a;
        run_end   = head_pass ? {1'b0, scan_code} : {1'b0, scan_code} - 7'd1;
        raised    = scan_kind == SCAN_RAISED;
        learn     = scan_kind == SCAN_FIRST || (raised && head.flags[BIT_STATUS_RAISED]);
        left_code   = raised ? wide(head.vref_low) : $signed({{2{head.left[7]}}, head.left});
        right_code  = raised ? wide(head.vref_high) : $signed({{2{head.right[7]}}, head.right});
        left_valid  = raised ? head.vref_low != 7'd127 : !head.left[7];
        right_valid = raised ? head.vref_high != 7'd127 : !head.right[7];
        if (rising) n.count_a = run_start;
        if (closing && run_end >= run_start && run_end - run_start >= 7'(MIN_RUN_CODES - 1)
            && (!raised || learn)) begin
          if (run_start != 7'd0) begin
            if (!left_valid) begin
              if (raised) n.vref_low = run_start;
              else        n.left     = $signed({1'b0, run_start});
            end else if (learn && !n.mark_b && wide(run_start) - left_code >= MIN_CODES_PER_UI) begin
              n.ui     = (n.ui == 6'd0) ? 6'(wide(run_start) - left_code)
                                        : 6'((wide(n.ui) + wide(run_start) - left_code + 10'sd1) >>> 1);
              n.mark_b = 1'b1;
            end
          end
          if (run_end != 7'd63) begin
            if (!right_valid) begin
              if (raised) n.vref_high = run_end;
              else        n.right     = $signed({1'b0, run_end});
            end else if (learn && !n.mark_c && wide(run_end) - right_code >= MIN_CODES_PER_UI) begin
              n.ui     = (n.ui == 6'd0) ? 6'(wide(run_end) - right_code)
                                        : 6'((wide(n.ui) + wide(run_end) - right_code + 10'sd1) >>> 1);
              n.mark_c = 1'b1;
            end
          end
        end
        n.mark_a    = head_pass;
        next_target = scan_code + 6'd1;
        load_target = scan_code != 6'd63;
      end

      W_SCAN_END: begin
        if (!head_failed) begin
          case (scan_kind)
            SCAN_FIRST: begin
              if (head.ui == 6'd0) begin
                n.flags[BIT_STATUS_RAISED] = 1'b1;
                any_term = 1'b1;
              end
            end
            SCAN_RAISED: begin
              if (head.flags[BIT_STATUS_RAISED] && head.ui == 6'd0) begin
                n.flags[BIT_STATUS_NO_UI]     = 1'b1;
                n.flags[BIT_STATUS_NO_WINDOW] = 1'b1;
              end
            end
            SCAN_H1: begin
              if (view.window_wider) begin
                n.count_b = view.window_width;
                n.h1      = h1_try;
                dac       = dac_h1_try;
              end
            end
            default: ;
          endcase
          if (scan_kind == SCAN_RECENTRE || (scan_kind == SCAN_FIRST && head.ui != 6'd0)
              || (scan_kind == SCAN_RAISED && head.flags[BIT_STATUS_RAISED] && head.ui != 6'd0)) begin
            if (view.window_valid) begin
              n.centre = view.scan_centre;
              n.left   = view.scan_left;
              n.right  = view.scan_right;
              n.flags[BIT_STATUS_NO_MARGIN] = !view.window_margin;
            end else begin
              n.flags[BIT_STATUS_NO_WINDOW] = 1'b1;
            end
          end
        end
        set_dac     = scan_kind != SCAN_FIRST;
        next_target = n.centre;
        load_target = 1'b1;
      end

      // vref scan at each bit's delay centre; the longest passing run is the window
      W_VREF_BEGIN: begin
        n.mark_a    = 1'b0;
        n.count_a   = '0;
        n.vref_low  = 7'd1;
        n.vref_high = 7'd0;
        dac         = dac_scan;
        set_dac     = 1'b1;
      end

      W_VREF_STEP: begin
        logic       rising, closing, last;
        logic [6:0] run_start, run_end;
        last      = vref_scan == vref_last;
        rising    = head_pass && !head.mark_a;
        closing   = (!head_pass && head.mark_a) || (head_pass && last);
        run_start = rising ? vref_scan : head.count_a;
        run_end   = head_pass ? vref_scan : vref_scan - 7'd1;
        if (rising) n.count_a = run_start;
        if (closing) begin
          logic [7:0] length;
          length = {1'b0, run_end} - {1'b0, run_start} + 8'd1;
          if (length > view.vref_best) begin
            n.vref_low  = run_start;
            n.vref_high = run_end;
          end
        end
        n.mark_a = head_pass;
        dac      = dac_scan_next;
        set_dac  = !last;
      end

      W_VREF_END: begin
        if (!head_failed) begin
          if (view.vref_found) begin
            n.vref = view.vref_middle;
            dac    = dac_middle;
            n.flags[BIT_STATUS_VREF_BOUND] = head.vref_low == vref_first || head.vref_high == vref_last;
          end else begin
            n.flags[BIT_STATUS_NO_VREF] = 1'b1;
          end
        end
        n.count_b = '0;
        set_dac   = 1'b1;
      end

      // h1 scan: each candidate's delay scan keeps the widest window's h1
      W_H1_END: begin
        if (!head_failed && head.count_b == 7'd0)
          n.flags[BIT_STATUS_NO_WINDOW] = 1'b1;
        set_dac = 1'b1;
      end

      // align: one bit a word clock, so a changed slip has reached the delivered words by the next
      // visit; four matching words in a row lock the bit
      W_ALIGN_BEGIN: begin
        n.mark_a  = 1'b0;
        n.count_a = '0;
        n.count_b = '0;
        next_slip = SLIP_START;
        load_slip = 1'b1;
      end

      W_ALIGN: begin
        if (!head_failed && !head.mark_a && pick(rd_valid, head_bit)) begin
          if (pick(aligned, head_bit)) begin
            n.count_b = head.count_b + 7'd1;
            if (head.count_b == 7'd3) n.mark_a = 1'b1;
          end else if (head.count_a == 7'd64) begin
            n.flags[BIT_STATUS_NO_ALIGN] = 1'b1;
          end else begin
            n.count_b = '0;
            n.count_a = head.count_a + 7'd1;
            next_slip = {2'b01, head_slip[4:0] + 5'd1};
            load_slip = 1'b1;
          end
        end
        all_term = n.mark_a || n.flags[BIT_STATUS_NO_ALIGN] || head_failed;
      end

      W_TRAIN_END: begin
        n.flags[BIT_STATUS_TRAINED] = !head_failed;
        n.dirty  = 1'b1;
        n.jumped = 1'b0;
        n.way    = '0;
        any_term = head_failed;
      end

      // the probe start is worked out below, where the walk after the low edge shares it
      W_PROBE_START: ;

      // probes PROBE_CODES inside and outside the edge; a vref probe keeps both thresholds inside the DAC
      W_PROBE_SET, W_PROBE_INSIDE: begin
        if (walk_op == W_PROBE_INSIDE) n.mark_b = head_pass;
        if (delay_event) begin
          next_target = (walk_op == W_PROBE_INSIDE) ? view.target_inside : view.target_set;
          load_target = 1'b1;
        end else begin
          dac     = (walk_op == W_PROBE_INSIDE) ? dac_inside : dac_set;
          set_dac = 1'b1;
        end
      end

      // a failed inside probe means that the eye has moved, so the window and the strobe move
      // PROBE_CODES away from that edge at once; a passing outside probe widens the window by one
      // code only
      W_PROBE_OUTSIDE: begin
        if (delay_event) begin
          if (!right_side) n.jumped = !delay_pass_in;
          else if (!delay_pass_in) n.jumped = 1'b1;
          if (!delay_pass_in || delay_pass_out) n.dirty = 1'b1;
          if (!delay_pass_in) begin
            n.centre = view.inward_centre;
            n.left   = view.inward_left;
            n.right  = view.inward_right;
          end else if (delay_pass_out) begin
            if (right_side) n.right = view.wider_right;
            else            n.left  = view.wider_left;
          end
        end else begin
          if (head_pass && !head_failed) begin
            {n.vref_low, n.vref_high, n.vref} = {view.wider_low, view.wider_high, view.wider_vref};
            dac = dac_wider;
          end else begin
            {n.vref_low, n.vref_high, n.vref} = {view.kept_low, view.kept_high, view.kept_vref};
            dac = dac_kept;
          end
          set_dac = 1'b1;
        end
      end

      // idle gap: one sampler stepped toward its flip, at most GAP_TRIM_STEPS codes
      W_GAP_FIRST: begin
        count    = gap_sampler[1] ? head_count_o : head_count_e;
        n.mark_b = count > 7'd32;
        n.count_a = count;
        n.mark_c = 1'b0;
        if (n.mark_b && head_trim != 6'sd31) begin
          trim_next[gap_sampler[1]*6 +: 6] = trim_up;
          load_trim[gap_sampler] = !head_failed;
        end else if (!n.mark_b && head_trim != -6'sd31) begin
          trim_next[gap_sampler[1]*6 +: 6] = trim_down;
          load_trim[gap_sampler] = !head_failed;
        end else begin
          n.mark_c = 1'b1;
        end
        all_term = n.mark_c;
      end

      W_GAP_EVAL: begin
        count = gap_sampler[1] ? head_count_o : head_count_e;
        if (!head.mark_c) begin
          if ((count > 7'd32) != head.mark_b) begin
            // crossed the flip: keep whichever code lies nearer to it, told by the sum of the two
            // counts, which lie on either side of 32
            n.mark_c = 1'b1;
            if (head.mark_b ? {1'b0, head.count_a} + {1'b0, count} < 8'd64
                            : {1'b0, head.count_a} + {1'b0, count} > 8'd64) begin
              trim_next[gap_sampler[1]*6 +: 6] = head.mark_b ? trim_down : trim_up;
              load_trim[gap_sampler] = !head_failed;
            end
          end else if (gap_steps > 3'(GAP_TRIM_STEPS)) begin
            n.mark_c = 1'b1;
          end else begin
            n.count_a = count;
            if (head.mark_b && head_trim != 6'sd31) begin
              trim_next[gap_sampler[1]*6 +: 6] = trim_up;
              load_trim[gap_sampler] = !head_failed;
            end else if (!head.mark_b && head_trim != -6'sd31) begin
              trim_next[gap_sampler[1]*6 +: 6] = trim_down;
              load_trim[gap_sampler] = !head_failed;
            end else begin
              n.mark_c = 1'b1;
            end
          end
        end
        all_term = n.mark_c;
      end

      // one code toward the window middle, unless the strobe has just moved away from a failed edge;
      // a middle more than the margin beyond the range is followed into the window one UI away
      W_UPDATE: begin
        n.way       = view.update_way;
        n.centre    = view.update_centre;
        n.dirty     = view.update_dirty;
        next_target = n.centre;
        load_target = 1'b1;
        any_term    = n.way != 2'd0;
      end

      // window switch: the strobe goes to the window one UI away and the slip takes up the bit
      W_SWITCH: begin
        if (head.way != 2'd0) begin
          n.centre = view.switch_centre;
          n.left   = view.switch_left;
          n.right  = view.switch_right;
          n.way    = '0;
          n.dirty  = 1'b1;
          next_slip = (head.way == 2'd1) ? head_slip - 7'd1 : head_slip + 7'd1;
          load_slip = 1'b1;
        end
        next_target = n.centre;
        load_target = 1'b1;
      end

      default: ;
    endcase

    // start of the delay probes of one edge: the edge, moved by a UI where its probes would leave the
    // range, goes to the bit's probe register; the walk after the high edge sends the strobe home. After
    // the low edge the right edge has moved only where the inside probe failed.
    if (walk_op == W_PROBE_START) begin
      next_probe = right_side ? view.probe_right : view.probe_left;
      load_probe = 1'b1;
      any_term   = right_side ? view.shift_right : view.shift_left;
    end else if (walk_op == W_PROBE_OUTSIDE && delay_event) begin
      next_probe = delay_pass_in ? view.probe_right : view.probe_inward;
      if (right_side) begin
        next_target = n.centre;
        load_target = 1'b1;
      end else begin
        load_probe = 1'b1;
        any_term   = delay_pass_in ? view.shift_right : view.shift_inward;
      end
    end

    if (state != S_WALK) begin
      load_target = '0;
      load_dac    = '0;
      load_trim   = '0;
      load_slip   = '0;
      load_probe  = '0;
      set_dac     = 1'b0;
    end
    next_trim = trim_next;
    {next_hi, next_lo} = dac;
    if (set_dac) load_dac = 1'b1;
    head_next = n;
  end

  // the ring turns every word clock; only the walk changes what passes the head. The ring takes no
  // reset, because the preload writes every field before training reads it.
  always_ff @(posedge clk) begin
    for (int i = 1; i < BITS; i++)
      ring[i] <= ring[i-1];
    ring[0] <= (state == S_WALK) ? head_next : head;
  end

  function automatic logic signed [5:0] h1_offset(input logic [1:0] index);
    // candidate order: the preload, then one step below and above it
    logic signed [5:0] m;
    logic [2:0]        half;
    half = ({1'b0, index} + 3'd1) >> 1;
    if (index == 2'd0)      m = 6'sd0;
    else if (index[0])      m = -$signed({3'd0, half});
    else                    m = $signed({3'd0, half});
    return m * $signed(6'(H1_STEP));
  endfunction

  logic [4:0] step_exponent;
  logic       step_expired;
  assign step_exponent = (timer_step >= 4'd1 && timer_step <= 4'd9) ? timeout[(timer_step - 4'd1) * 5 +: 5] : 5'd24;
  assign step_expired  = step_timer[step_exponent];
  assign counting      = count_en && words < meas_words;

  // a walk visits each bit once, starting at whichever bit is at the head
  task automatic walk(input walk_t operation, input state_t next);
    walk_op     <= operation;
    walk_left   <= 5'd16;
    walk_all    <= 1'b1;
    walk_any    <= 1'b0;
    walk_return <= next;
    state       <= S_WALK;
  endtask

  // codes moved, then settle and count
  task automatic measure(input logic [10:0] length, input state_t next);
    meas_words  <= length;
    meas_return <= next;
    state       <= S_MEAS_MOVE;
  endtask

  // every strobe steps to its watch start, twice PROBE_CODES (at most 15) inside its probe edge; the pause of
  // one word clock lets the bits take the new target before at_target is read
  task automatic start_probe(input logic side);
    logic [4:0] distance;
    distance     = (probe_codes_q > 4'd7) ? 5'd15 : {probe_codes_q, 1'b0};
    probe_step   <= 1'b1;
    probe_offset <= side ? -$signed(distance) : $signed(distance);
    pause(8'd0, S_PROBE_REACH);
  endtask

  task automatic pause(input logic [7:0] length, input state_t next);
    wait_count  <= length;
    wait_return <= next;
    state       <= S_WAIT;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= '0;
      head_bit        <= BITS'(1);
      state           <= S_IDLE;
      walk_return     <= S_IDLE;
      meas_return     <= S_IDLE;
      wait_return     <= S_IDLE;
      walk_op         <= W_NONE;
      walk_left       <= '0;
      walk_all        <= 1'b1;
      walk_any        <= 1'b0;
      step            <= STEP_IDLE;
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      timed_out       <= 1'b0;
      timeout_step    <= '0;
      step_timer      <= '0;
      timer_step      <= '0;
      meas_words      <= '0;
      words           <= '0;
      count_en        <= 1'b0;
      wait_count      <= '0;
      interval_count  <= '0;
      cal_pair        <= 1'b0;
      cal_step        <= '0;
      cal_failure_any <= 1'b0;
      scan_code       <= '0;
      scan_kind       <= SCAN_FIRST;
      vref_scan       <= '0;
      vref_first      <= '0;
      vref_last       <= '0;
      h1_index        <= '0;
      h1_base         <= '0;
      h1_try          <= '0;
      event_index     <= '0;
      delay_count     <= '0;
      gap_next        <= 1'b0;
      delay_event     <= 1'b0;
      right_side      <= 1'b0;
      switching       <= 1'b0;
      gap_sampler     <= '0;
      gap_steps       <= '0;
      tracking        <= 1'b0;
      pattern         <= PATTERN_IDLE;
      cal_enable      <= 1'b0;
      force_pair      <= FORCE_NONE;
      dac_moved       <= 1'b0;
      meas_keep       <= 1'b0;
      count_clear     <= 1'b0;
      count_restart   <= 1'b0;
      count_watch     <= 1'b0;
      probe_step      <= 1'b0;
      probe_offset    <= '0;
      capture_inside  <= 1'b0;
      capture_outside <= 1'b0;
      probe_active    <= 1'b0;
      idle_gap        <= 1'b0;
    end else begin
      phase         <= phase + 4'd1;
      head_bit      <= next_bit;
      count_clear     <= 1'b0;
      count_restart   <= 1'b0;
      probe_step      <= 1'b0;
      capture_inside  <= 1'b0;
      capture_outside <= 1'b0;

      // step time-outs
      if (timer_step != step) begin
        timer_step <= step;
        step_timer <= '0;
      end else if ((busy || (tracking && (probe_active || idle_gap))) && !step_expired) begin
        step_timer <= step_timer + 25'd1;
      end
      // the interval runs from the start of the last event
      if (tracking && interval_count != 16'hFFFF)
        interval_count <= interval_count + 16'd1;
      if (count_en && &rd_valid && words < meas_words)
        words <= words + 11'd1;

      if (busy && timer_step == step && step_expired && state != S_TIMEOUT) begin
        state        <= S_TIMEOUT;
        timeout_step <= step;
      end else if (tracking && timer_step == step && step_expired && state != S_TIMEOUT) begin
        state        <= S_TIMEOUT;
        timeout_step <= STEP_TRACK;
      end else begin
        case (state)

          S_IDLE: begin
            tracking <= 1'b0;
            if (start) begin
              busy         <= 1'b1;
              done         <= 1'b0;
              fail         <= 1'b0;
              timed_out    <= 1'b0;
              timeout_step <= 4'd0;
              step         <= STEP_PRELOAD;
              state        <= S_PRELOAD;
            end
          end

          // preload: thresholds conditioned from the start
          S_PRELOAD: begin
            h1_base         <= h1_reg;
            pattern         <= PATTERN_IDLE;
            cal_failure_any <= 1'b0;
            walk(W_PRELOAD, S_CAL_START);
            step            <= STEP_PRELOAD;
          end

          // offset calibration, hi pair then lo pair
          S_CAL_START: begin
            if (step == STEP_PRELOAD) step <= STEP_CALIBRATE;
            cal_enable <= 1'b1;
            force_pair <= cal_pair ? FORCE_LO : FORCE_HI;
            cal_step   <= -6'sd31;
            walk(W_CAL_BEGIN, S_CAL_MEASURE);
          end

          S_CAL_MEASURE: measure(11'(CAL_WORDS), S_CAL_CHECK);

          S_CAL_CHECK: walk(W_CAL_STEP, S_CAL_NEXT);

          S_CAL_NEXT: begin
            cal_failure_any <= walk_any;
            if (walk_all || cal_step == 6'sd31) begin
              if (!cal_pair) begin
                cal_pair <= 1'b1;
                state    <= S_CAL_START;
              end else begin
                cal_pair   <= 1'b0;
                cal_enable <= 1'b0;
                force_pair <= FORCE_NONE;
                scan_kind  <= (step == STEP_CALIBRATE) ? SCAN_FIRST : SCAN_RECENTRE;
                step       <= (step == STEP_CALIBRATE) ? STEP_DELAY_SCAN : STEP_RECENTRE;
                state      <= S_SCAN_START;
              end
            end else begin
              cal_step <= cal_step + 6'sd1;
              measure(11'(CAL_WORDS), S_CAL_CHECK);
            end
          end

          // delay scan over every code
          S_SCAN_START: begin
            pattern   <= PATTERN_PRBS7;
            scan_code <= '0;
            walk(W_SCAN_BEGIN, S_SCAN_MEASURE);
          end

          S_SCAN_MEASURE: measure(burst_words, S_SCAN_EVAL);

          S_SCAN_EVAL: walk(W_SCAN_STEP, S_SCAN_NEXT);

          S_SCAN_NEXT: begin
            if (scan_code == 6'd63) begin
              walk(W_SCAN_END, S_SCAN_ANALYSED);
            end else begin
              scan_code <= scan_code + 6'd1;
              measure(burst_words, S_SCAN_EVAL);
            end
          end

          S_SCAN_ANALYSED: begin
            if (scan_kind == SCAN_FIRST && walk_any) begin
              // some bit found no two like edges: a scan with both thresholds raised narrows the window
              scan_kind <= SCAN_RAISED;
              state     <= S_SCAN_START;
            end else if (scan_kind == SCAN_FIRST || scan_kind == SCAN_RAISED) begin
              step  <= STEP_VREF_SCAN;
              state <= S_VREF_START;
            end else if (scan_kind == SCAN_H1) begin
              h1_index <= h1_index + 2'd1;
              if (h1_index == 2'(H1_CANDIDATES - 1)) state <= S_H1_DONE;
              else                                   state <= S_H1_NEXT;
            end else begin
              step  <= STEP_ALIGN;
              state <= S_ALIGN_START;
            end
          end

          // vref scan at each bit's delay centre over every code that keeps both thresholds in the DAC
          S_VREF_START: begin
            vref_scan  <= {1'b0, h1_base};
            vref_first <= {1'b0, h1_base};
            vref_last  <= 7'd127 - {1'b0, h1_base};
            walk(W_VREF_BEGIN, S_VREF_MEASURE);
          end

          S_VREF_MEASURE: measure(burst_words, S_VREF_EVAL);

          S_VREF_EVAL: walk(W_VREF_STEP, S_VREF_NEXT);

          S_VREF_NEXT: begin
            if (vref_scan == vref_last) begin
              step     <= STEP_H1_SCAN;
              h1_index <= '0;
              walk(W_VREF_END, S_H1_NEXT);
            end else begin
              vref_scan <= vref_scan + 7'd1;
              measure(burst_words, S_VREF_EVAL);
            end
          end

          // h1 scan: a delay scan at each candidate, the widest window wins
          S_H1_NEXT: begin
            logic signed [7:0] candidate;
            candidate = $signed({2'd0, h1_base}) + 8'(h1_offset(h1_index));
            if (candidate < 0 || candidate > $signed({2'd0, H1_MAX})) begin
              h1_index <= h1_index + 2'd1;
              if (h1_index == 2'(H1_CANDIDATES - 1)) state <= S_H1_DONE;
            end else begin
              h1_try    <= candidate[5:0];
              scan_kind <= SCAN_H1;
              state     <= S_SCAN_START;
            end
          end

          S_H1_DONE: begin
            pattern   <= PATTERN_IDLE;
            step      <= STEP_RECALIBRATE;
            walk(W_H1_END, S_CAL_START);
          end

          // align
          S_ALIGN_START: begin
            pattern <= PATTERN_ALIGN;
            walk(W_ALIGN_BEGIN, S_ALIGN_RUN);
          end

          // the pause also settles ref_dac from the recentre's last load
          S_ALIGN_RUN: begin
            dac_moved <= 1'b0;
            pause(8'(DRAM_LATENCY_WORDS + PIPE_WORDS) + {2'd0, settle_words}, S_ALIGN_CHECK);
          end

          S_ALIGN_CHECK: begin
            if (walk_op == W_ALIGN && walk_all) walk(W_TRAIN_END, S_TRAIN_END);
            else                                walk(W_ALIGN, S_ALIGN_CHECK);
          end

          S_TRAIN_END: begin
            busy    <= 1'b0;
            done    <= 1'b1;
            fail    <= walk_any;
            pattern <= PATTERN_USER;
            if (!walk_any) begin
              step           <= STEP_TRACK;
              tracking       <= 1'b1;
              interval_count <= '0;
              delay_count    <= '0;
              gap_next       <= 1'b0;
              state          <= S_TRACK_WAIT;
            end else begin
              step  <= STEP_IDLE;
              state <= S_IDLE;
            end
          end

          // tracking
          S_TRACK_WAIT: begin
            step_timer <= '0;
            if (start) begin
              tracking <= 1'b0;
              busy     <= 1'b1;
              done     <= 1'b0;
              fail     <= 1'b0;
              step     <= STEP_PRELOAD;
              state    <= S_PRELOAD;
            end else if (track_en && !write_mode) begin
              if (interval_count >= track_interval) begin
                right_side <= 1'b0;
                if (delay_count == 2'd3) begin
                  event_index <= gap_next ? EVENT_GAP : EVENT_VREF;
                  state       <= S_EVENT_START;
                end else begin
                  // the walk loads only the probe edges, so it runs while user words still flow
                  event_index <= EVENT_DELAY;
                  walk(W_PROBE_START, S_EVENT_START);
                end
              end
            end
          end

          S_EVENT_START: begin
            delay_event    <= event_index == EVENT_DELAY;
            right_side     <= 1'b0;
            interval_count <= '0;
            if (event_index == EVENT_GAP) begin
              // user words still in flight are sampled before the samplers are tied off
              idle_gap <= 1'b1;
              pattern  <= PATTERN_IDLE;
              pause(8'(DRAM_LATENCY_WORDS + PIPE_WORDS), S_GAP_START);
            end else begin
              // the user words still in flight reach the bus as user words, so probe_active waits for
              // the first PRBS word
              pattern <= PATTERN_PRBS7;
              pause(8'(DRAM_LATENCY_WORDS + PIPE_WORDS + 1), S_PROBE_SIDE);
            end
          end

          // probes, all bits at once: inside the edge, then outside it. A delay probe also checks every
          // word sampled on the way out from twice PROBE_CODES inside the edge, so that a probe can pass
          // only if the window reaches it without a gap, never in the next eye
          S_PROBE_SIDE: begin
            probe_active <= 1'b1;
            if (delay_event) start_probe(1'b0);
            else             state <= S_PROBE_ARM;
          end

          S_PROBE_REACH: if (&at_target) state <= S_PROBE_ARM;

          S_PROBE_ARM: begin
            count_clear <= 1'b1;
            count_watch <= delay_event;
            meas_keep   <= 1'b1;
            if (delay_event) begin
              probe_step   <= 1'b1;
              probe_offset <= right_side ? -$signed({1'b0, probe_codes_q}) : $signed({1'b0, probe_codes_q});
              state        <= S_PROBE_STEPPED;
            end else begin
              walk(W_PROBE_SET, S_PROBE_INSIDE_MEASURE);
            end
          end

          S_PROBE_STEPPED: measure(burst_words, S_PROBE_INSIDE);

          S_PROBE_INSIDE_MEASURE: measure(burst_words, S_PROBE_INSIDE);

          S_PROBE_INSIDE: begin
            if (delay_event) begin
              capture_inside <= 1'b1;
              probe_step     <= 1'b1;
              probe_offset   <= right_side ? $signed({1'b0, probe_codes_q}) : -$signed({1'b0, probe_codes_q});
              state          <= S_PROBE_OUTSIDE_STEPPED;
            end else begin
              walk(W_PROBE_INSIDE, S_PROBE_OUTSIDE_MEASURE);
            end
          end

          S_PROBE_OUTSIDE_STEPPED: measure(burst_words, S_PROBE_OUTSIDE);

          S_PROBE_OUTSIDE_MEASURE: measure(burst_words, S_PROBE_OUTSIDE);

          S_PROBE_OUTSIDE: begin
            count_watch <= 1'b0;
            if (delay_event) begin
              // every strobe steps back to its inside probe at once, so that the walk's loads find
              // them nearer to their targets
              capture_outside <= 1'b1;
              probe_step      <= 1'b1;
              probe_offset    <= right_side ? -$signed({1'b0, probe_codes_q}) : $signed({1'b0, probe_codes_q});
              state           <= S_PROBE_CAPTURED;
            end else begin
              walk(W_PROBE_OUTSIDE, S_PROBE_TURN);
            end
          end

          // the walk that takes up the low edge's results also starts the high edge's probes
          S_PROBE_CAPTURED: walk(W_PROBE_OUTSIDE, S_PROBE_TURN);

          S_PROBE_TURN: begin
            meas_keep  <= 1'b0;
            right_side <= 1'b1;
            if (right_side)       state <= S_EVENT_END;
            else if (delay_event) start_probe(1'b1);
            else                  state <= S_PROBE_ARM;
          end

          // idle gap: one sampler of every bit stepped toward its flip
          S_GAP_START: begin
            cal_enable <= 1'b1;
            force_pair <= gap_sampler[0] ? FORCE_LO : FORCE_HI;
            gap_steps  <= '0;
            measure(11'(CAL_WORDS), S_GAP_MEASURED);
          end

          S_GAP_MEASURED: begin
            gap_steps <= gap_steps + 3'd1;
            if (gap_steps == 3'd0) walk(W_GAP_FIRST, S_GAP_CHECK);
            else                   walk(W_GAP_EVAL, S_GAP_CHECK);
          end

          S_GAP_CHECK: begin
            if (walk_all || gap_steps > 3'(GAP_TRIM_STEPS)) begin
              cal_enable  <= 1'b0;
              force_pair  <= FORCE_NONE;
              gap_sampler <= gap_sampler + 2'd1;
              state       <= S_EVENT_END;
            end else begin
              measure(11'(CAL_WORDS), S_GAP_MEASURED);
            end
          end

          // user data waits for ref_dac to settle back from a Vref probe, which also settles it for the
          // next measurement
          S_EVENT_END: begin
            if (&at_target) begin
              if (event_index == EVENT_VREF && !switching) dac_moved <= 1'b0;
              pause((event_index == EVENT_VREF && !switching) ? {2'd0, settle_words} : 8'd0, S_EVENT_USER);
            end
          end

          S_EVENT_USER: begin
            pattern <= PATTERN_USER;
            pause(8'(DRAM_LATENCY_WORDS + PIPE_WORDS), S_EVENT_CLOSE);
          end

          S_EVENT_CLOSE: begin
            probe_active <= 1'b0;
            idle_gap     <= 1'b0;
            if (!switching) begin
              delay_count <= delay_count + 2'd1;
              if (delay_count == 2'd3) gap_next <= !gap_next;
            end
            if (delay_event && !switching) begin
              walk(W_UPDATE, S_UPDATE_DONE);
            end else begin
              switching   <= 1'b0;
              delay_event <= 1'b0;
              state       <= S_TRACK_WAIT;
            end
          end

          // edges and centre step after a delay probe, while user data flows
          S_UPDATE_DONE: begin
            delay_event <= 1'b0;
            if (walk_any) state <= S_SWITCH_ON;
            else          state <= S_TRACK_WAIT;
          end

          // window switch: the strobe walks one UI under probe_active and the slip takes up the bit
          S_SWITCH_ON: begin
            switching    <= 1'b1;
            probe_active <= 1'b1;
            pattern      <= PATTERN_PRBS7;
            walk(W_SWITCH, S_EVENT_END);
          end

          // measurement: codes reached, settle, then count words
          S_MEAS_MOVE: begin
            if (&at_target) begin
              wait_count <= 8'(PIPE_WORDS) + (dac_moved ? {2'd0, settle_words} : 8'd1);
              dac_moved  <= 1'b0;
              state      <= S_MEAS_SETTLE;
            end
          end

          S_MEAS_SETTLE: begin
            if (wait_count == 8'd0) begin
              count_clear   <= !meas_keep;
              count_restart <= meas_keep;
              count_en      <= 1'b1;
              words         <= '0;
              state         <= S_MEAS_COUNT;
            end else begin
              wait_count <= wait_count - 8'd1;
            end
          end

          S_MEAS_COUNT: begin
            if (!count_clear && !count_restart && words >= meas_words) begin
              count_en <= 1'b0;
              state    <= meas_return;
            end
          end

          S_WAIT: begin
            if (wait_count == 8'd0) state <= wait_return;
            else                    wait_count <= wait_count - 8'd1;
          end

          S_WALK: begin
            if (load_dac) dac_moved <= 1'b1;
            walk_left <= walk_left - 5'd1;
            walk_all  <= walk_all && all_term;
            walk_any  <= walk_any || any_term;
            if (walk_left == 5'd1) state <= walk_return;
          end

          S_TIMEOUT: begin
            timed_out    <= 1'b1;
            busy         <= 1'b0;
            done         <= 1'b1;
            fail         <= 1'b1;
            tracking     <= 1'b0;
            probe_active <= 1'b0;
            idle_gap     <= 1'b0;
            cal_enable   <= 1'b0;
            force_pair   <= FORCE_NONE;
            count_en     <= 1'b0;
            count_watch  <= 1'b0;
            meas_keep    <= 1'b0;
            cal_pair     <= 1'b0;
            pattern      <= PATTERN_USER;
            step         <= STEP_IDLE;
            state        <= S_IDLE;
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  // outputs
  assign dram_pattern = pattern;
  assign track_active = tracking && track_en;
  assign status       = {15'd0, cal_failure_any, timeout_step, timed_out, fail, done, busy, 4'd0, step};

  // per-bit registers: codes from the bit itself, results from the ring. The results of the selected bit
  // are copied as it passes the head, so a reader waits 16 word clocks after changing the bit number.
  bit_state_t read_entry;
  always_ff @(posedge clk)
    if (phase == bit_select) read_entry <= (state == S_WALK) ? head_next : head;

  always_comb begin
    bit_value = {25'd0, bit_datapath_value};
    case (bit_field)
      BIT_TRIM, 4'd4, 4'd5, 4'd6:
                        bit_value = 32'(trim_value(bit_datapath_value[5:0]));
      BIT_CAL_FAIL:     bit_value = {28'd0, read_entry.cal_fail};
      BIT_LEFT_EDGE:    bit_value = 32'(read_entry.left);
      BIT_RIGHT_EDGE:   bit_value = 32'(read_entry.right);
      BIT_VREF_LOW:     bit_value = {25'd0, read_entry.vref_low};
      BIT_VREF_HIGH:    bit_value = {25'd0, read_entry.vref_high};
      BIT_STEP_STATUS:  bit_value = {23'd0, read_entry.flags[8:5], |read_entry.cal_fail, read_entry.flags[3:0]};
      BIT_CODES_PER_UI: bit_value = {26'd0, read_entry.ui};
      default: ;
    endcase
  end

endmodule
