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
  input  logic [15:0]       ui_units,
  input  logic [10:0]       burst_words,
  input  logic [5:0]        settle_words,
  input  logic [15:0]       track_interval,
  input  logic [3:0]        probe_codes,
  input  logic [15:0]       margin_units,
  input  logic [9*24-1:0]   timeout,

  output logic [5:0]        strobe_index,
  input  logic [15:0]       strobe_value,

  input  logic [BITS*11-1:0] words,
  input  logic [BITS-1:0]    error,
  input  logic [BITS*16-1:0] ones,
  input  logic [BITS*7-1:0]  ones_even,
  input  logic [BITS*7-1:0]  ones_odd,
  input  logic [BITS*32-1:0] rd_word,
  input  logic [BITS-1:0]    rd_valid,
  input  logic [BITS*6-1:0]  delay_code,
  input  logic [BITS-1:0]    at_target,

  output logic              count_clear,
  output logic              count_restart,
  output logic              count_watch,
  output logic              count_en,
  output logic [10:0]       count_limit,

  output logic [BITS*6-1:0]  delay_target,
  output logic [BITS*7-1:0]  hi_code,
  output logic [BITS*7-1:0]  lo_code,
  output logic [BITS*24-1:0] trim,
  output logic [BITS-1:0]    cal_en,
  output logic [BITS*2-1:0]  dfe_force,
  output logic [BITS*6-1:0]  slip,
  output logic [1:0]         dram_pattern,
  output logic               busy,
  output logic               done,
  output logic               fail,
  output logic               track_active,
  output logic               probe_active,
  output logic               idle_gap,
  output logic [31:0]        status,

  input  logic [3:0]         bit_select,
  input  logic [3:0]         bit_field,
  output logic [31:0]        bit_value
);

  typedef enum logic [6:0] {
    S_IDLE, S_PRELOAD, S_SYNC,
    S_CAL_START, S_CAL_STEP, S_CAL_EVAL, S_CAL_CHECK, S_CAL_NEXT,
    S_SCAN_START, S_SCAN_STEP, S_SCAN_EVAL,
    S_AN_BIT, S_AN_RUN, S_AN_RUN2, S_AN_LEFT, S_AN_RIGHT, S_AN_FETCH, S_AN_MARGIN, S_AN_NEXT,
    S_SCAN_DONE,
    S_VREF_START, S_VREF_STEP, S_VREF_EVAL, S_VREF_DONE,
    S_H1_NEXT, S_H1_DONE,
    S_ALIGN_START, S_ALIGN_RUN,
    S_TRAIN_END,
    S_TRACK_WAIT, S_EVENT_START,
    S_MAP_BIT, S_MAP_FETCH, S_MAP_SET, S_START_BIT, S_START_SET,
    S_PROBE_ON, S_PROBE_START, S_PROBE_SIDE, S_PROBE_EVAL, S_PROBE_NEXT, S_PROBE_TURN,
    S_GAP_START, S_GAP_FIRST, S_GAP_STEP, S_GAP_EVAL, S_GAP_CHECK,
    S_RESTORE, S_EVENT_END, S_EVENT_USER, S_EVENT_CLOSE,
    S_UPD_FIRST, S_UPD_LAST, S_UPD_BIT, S_UPD_LEFT, S_UPD_RIGHT, S_UPD_CENTRE, S_UPD_STEP,
    S_SW_START, S_SW_BIT, S_SW_SET, S_SW_ON, S_SW_APPLY,
    S_MEAS_MOVE, S_MEAS_SETTLE, S_MEAS_COUNT,
    S_WAIT,
    S_SRCH_ITER, S_SRCH_LOW, S_SRCH_HIGH,
    S_TIMEOUT
  } state_t;

  localparam logic [6:0] VREF_FIRST = 7'd20;
  localparam logic [6:0] VREF_LAST  = 7'd107;
  localparam logic [5:0] H1_MAX     = 6'd40;
  localparam int H1_CANDIDATES = 2 * H1_SPAN + 1;

  localparam logic [1:0] EVENT_DELAY = 2'd0;
  localparam logic [1:0] EVENT_VREF  = 2'd1;
  localparam logic [1:0] EVENT_GAP   = 2'd2;

  state_t state, meas_return, wait_return, search_return, sync_return;

  // commands to the bits, registered
  bit_op_t            op;
  logic [3:0]         op_bit;
  logic [5:0]         arg_code;
  logic signed [5:0]  arg_step;
  logic [6:0]         arg_vref;
  logic [5:0]         arg_h1;
  logic [1:0]         arg_mode;
  logic               arg_flag;
  logic signed [18:0] arg_left, arg_right;
  logic [5:0]         arg_left_code, arg_right_code;
  logic signed [2:0]  arg_left_wrap, arg_right_wrap;
  logic [1:0]         arg_switch;

  // per-bit state, read back
  logic [5:0]         bit_target     [BITS];
  logic [5:0]         bit_centre     [BITS];
  logic [63:0]        bit_pass       [BITS];
  logic               bit_best_valid [BITS];
  logic signed [18:0] bit_left       [BITS];
  logic signed [18:0] bit_right      [BITS];
  logic [5:0]         bit_left_code  [BITS];
  logic [5:0]         bit_right_code [BITS];
  logic signed [2:0]  bit_left_wrap  [BITS];
  logic signed [2:0]  bit_right_wrap [BITS];
  logic               bit_jumped     [BITS];
  logic [BITS-1:0]    bit_dirty;
  logic [2*BITS-1:0]  bit_map;
  logic [2*BITS-1:0]  bit_wrapped;
  logic [1:0]         bit_switch     [BITS];
  logic [1:0]         bit_cal_done   [BITS];
  logic               bit_gap_done   [BITS];
  logic               bit_words_done [BITS];
  logic               bit_settled    [BITS];
  logic               bit_failed     [BITS];
  logic               bit_cal_fail   [BITS];
  logic [31:0]        bit_values     [BITS];

  // shared state
  logic [3:0]         step;
  logic               timed_out;
  logic [3:0]         timeout_step;
  logic [23:0]        step_timer;
  logic [3:0]         timer_step;
  logic [10:0]        meas_words;
  logic [7:0]         wait_count;
  logic [15:0]        interval_count;
  logic               cal_pass;
  logic signed [5:0]  cal_step;
  logic [5:0]         scan_code;
  logic [6:0]         vref_scan;
  logic [1:0]         h1_index;
  logic [5:0]         h1_base;
  logic [5:0]         h1_try;
  logic               h1_scan;
  logic [3:0]         bit_index;
  logic [6:0]         an_pos;
  logic [5:0]         an_prev_end;
  logic               an_prev_valid;
  logic [5:0]         an_left_code, an_right_code;
  logic               an_left_wrap, an_right_wrap;
  logic signed [18:0] an_left, an_right;
  logic signed [18:0] search_target;
  logic [5:0]         search_code;
  logic [2:0]         search_bit;
  logic signed [18:0] search_low;
  logic signed [18:0] strobe_first, strobe_last;
  logic signed [18:0] centre_units, centre_strobe, edge_units;
  logic               map_up;
  logic               map_right;
  logic signed [1:0]  centre_way;
  logic [1:0]         event_index;
  logic [1:0]         delay_count;
  logic               gap_next;
  logic [5:0]         cursor;
  logic               delay_event;
  logic               right_side;
  logic               switching;
  logic [1:0]         gap_sampler;
  logic [2:0]         gap_steps;
  logic [23:0]        event_timer;
  logic               tracking;
  logic [1:0]         pattern;
  logic               cal_enable;
  logic [1:0]         force_pair;
  logic               dac_moved;
  logic               meas_keep;

  // shared arithmetic
  logic signed [18:0] strobe_signed, ui_signed, margin_signed;
  logic [18:0]        total_low, total_high;
  logic [23:0]        step_limit;
  logic [63:0]        sel_pass;
  logic               all_at_target, all_words_done, all_cal_done, all_gap_done, all_settled, any_switch;

  assign strobe_signed = $signed({3'b000, strobe_value});
  assign ui_signed     = $signed({3'b000, ui_units});
  assign margin_signed = $signed({3'b000, margin_units});
  // 40 and 60 % of the burst's bits, against five times the ones
  assign total_low     = {2'd0, meas_words, 6'd0};
  assign total_high    = {2'd0, meas_words, 6'd0} + {3'd0, meas_words, 5'd0};
  assign step_limit    = (timer_step >= 4'd1 && timer_step <= 4'd9) ? timeout[(timer_step - 4'd1) * 24 +: 24] : 24'hFFFFFF;
  assign sel_pass      = bit_pass[bit_index];

  always_comb begin
    all_at_target  = &at_target;
    all_words_done = 1'b1;
    all_cal_done   = 1'b1;
    all_gap_done   = 1'b1;
    all_settled    = 1'b1;
    any_switch     = 1'b0;
    for (int i = 0; i < BITS; i++) begin
      all_words_done = all_words_done & bit_words_done[i];
      all_cal_done   = all_cal_done & (&bit_cal_done[i]);
      all_gap_done   = all_gap_done & bit_gap_done[i];
      all_settled    = all_settled & bit_settled[i];
      any_switch     = any_switch | (bit_switch[i] != 2'd0);
    end
  end

  // bits
  for (genvar i = 0; i < BITS; i++) begin : bits
    dq_bit state_of_bit (
      .clk, .rst_n,
      .op, .selected(op_bit == 4'(i)),
      .arg_code, .arg_step, .arg_vref, .arg_h1, .arg_mode, .arg_flag,
      .arg_left, .arg_right, .arg_left_code, .arg_right_code, .arg_left_wrap, .arg_right_wrap, .arg_switch,
      .probe_codes, .ui_units(ui_signed),
      .meas_words, .total_low, .total_high,
      .words(words[i*11 +: 11]), .error(error[i]), .ones(ones[i*16 +: 16]),
      .ones_even(ones_even[i*7 +: 7]), .ones_odd(ones_odd[i*7 +: 7]),
      .rd_word(rd_word[i*32 +: 32]), .rd_valid(rd_valid[i]), .delay_code(delay_code[i*6 +: 6]),
      .target(bit_target[i]), .centre(bit_centre[i]), .pass_vec(bit_pass[i]),
      .best_valid(bit_best_valid[i]),
      .left_edge(bit_left[i]), .right_edge(bit_right[i]),
      .left_code(bit_left_code[i]), .right_code(bit_right_code[i]),
      .left_wrap(bit_left_wrap[i]), .right_wrap(bit_right_wrap[i]),
      .jumped(bit_jumped[i]), .dirty(bit_dirty[i]), .map_left(bit_map[2*i]), .map_right(bit_map[2*i+1]),
      .wrapped_left(bit_wrapped[2*i]), .wrapped_right(bit_wrapped[2*i+1]),
      .switch_way(bit_switch[i]),
      .cal_done(bit_cal_done[i]), .gap_done(bit_gap_done[i]), .words_done(bit_words_done[i]),
      .settled(bit_settled[i]), .failed(bit_failed[i]), .cal_failure(bit_cal_fail[i]),
      .hi(hi_code[i*7 +: 7]), .lo(lo_code[i*7 +: 7]), .trim(trim[i*24 +: 24]), .slip(slip[i*6 +: 6]),
      .field(bit_field), .value(bit_values[i])
    );

    assign delay_target[i*6 +: 6] = bit_target[i];
    assign cal_en[i]              = cal_enable;
    assign dfe_force[i*2 +: 2]    = force_pair;
  end

  function automatic logic [6:0] first_from(input logic [63:0] vector, input logic [6:0] from);
    logic [6:0] found;
    found = 7'd64;
    for (int k = 63; k >= 0; k--)
      if (vector[k] && 7'(k) >= from) found = 7'(k);
    return found;
  endfunction

  function automatic logic [5:0] first_at(input logic [31:0] vector, input logic [5:0] from);
    logic [5:0] found;
    found = 6'd32;
    for (int k = 31; k >= 0; k--)
      if (vector[k] && 6'(k) >= from) found = 6'(k);
    return found;
  endfunction

  function automatic logic signed [18:0] distance(input logic signed [18:0] a, input logic signed [18:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic logic signed [18:0] wrap_units(input logic signed [2:0] wrap);
    logic signed [18:0] units;
    units = '0;
    for (int k = 0; k < 3; k++)
      if (wrap > $signed(3'(k)))       units = units + ui_signed;
      else if (wrap < -$signed(3'(k))) units = units - ui_signed;
    return units;
  endfunction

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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_IDLE;
      meas_return    <= S_IDLE;
      wait_return    <= S_IDLE;
      search_return  <= S_IDLE;
      sync_return    <= S_IDLE;
      op             <= OP_NONE;
      op_bit         <= '0;
      arg_code       <= '0;
      arg_step       <= '0;
      arg_vref       <= '0;
      arg_h1         <= '0;
      arg_mode       <= '0;
      arg_flag       <= 1'b0;
      arg_left       <= '0;
      arg_right      <= '0;
      arg_left_code  <= '0;
      arg_right_code <= '0;
      arg_left_wrap  <= '0;
      arg_right_wrap <= '0;
      arg_switch     <= '0;
      step           <= STEP_IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      timed_out      <= 1'b0;
      timeout_step   <= 4'd0;
      step_timer     <= '0;
      timer_step     <= 4'd0;
      meas_words     <= '0;
      wait_count     <= '0;
      interval_count <= '0;
      cal_pass       <= 1'b0;
      cal_step       <= '0;
      scan_code      <= '0;
      vref_scan      <= '0;
      h1_index       <= '0;
      h1_base        <= '0;
      h1_try         <= '0;
      h1_scan        <= 1'b0;
      bit_index      <= '0;
      an_pos         <= '0;
      an_prev_end    <= '0;
      an_prev_valid  <= 1'b0;
      an_left_code   <= '0;
      an_right_code  <= '0;
      an_left_wrap   <= 1'b0;
      an_right_wrap  <= 1'b0;
      an_left        <= '0;
      an_right       <= '0;
      search_target  <= '0;
      search_code    <= '0;
      search_bit     <= '0;
      search_low     <= '0;
      strobe_first   <= '0;
      strobe_last    <= '0;
      centre_units   <= '0;
      centre_strobe  <= '0;
      edge_units     <= '0;
      map_up         <= 1'b0;
      map_right      <= 1'b0;
      centre_way     <= '0;
      strobe_index   <= '0;
      event_index    <= '0;
      delay_count    <= '0;
      gap_next       <= 1'b0;
      cursor         <= '0;
      delay_event    <= 1'b0;
      right_side     <= 1'b0;
      switching      <= 1'b0;
      gap_sampler    <= '0;
      gap_steps      <= '0;
      event_timer    <= '0;
      tracking       <= 1'b0;
      pattern        <= PATTERN_IDLE;
      cal_enable     <= 1'b0;
      force_pair     <= FORCE_NONE;
      dac_moved      <= 1'b0;
      meas_keep      <= 1'b0;
      count_restart  <= 1'b0;
      count_watch    <= 1'b0;
      probe_active   <= 1'b0;
      idle_gap       <= 1'b0;
      count_clear    <= 1'b0;
      count_en       <= 1'b0;
    end else begin
      count_clear   <= 1'b0;
      count_restart <= 1'b0;
      op            <= OP_NONE;
      op_bit      <= bit_index;
      // SETTLE_WORDS is waited only after a ref_dac change, which settles far slower than a delay step
      if (op == OP_PRELOAD || op == OP_DAC || op == OP_VREF_DONE || op == OP_H1_TRY || op == OP_H1_DONE
          || (op == OP_PROBE_SET && arg_flag))
        dac_moved <= 1'b1;

      // step time-outs
      if (timer_step != step) begin
        timer_step <= step;
        step_timer <= '0;
      end else if (busy) begin
        step_timer <= step_timer + 24'd1;
      end
      if (tracking && (probe_active || idle_gap))
        event_timer <= event_timer + 24'd1;
      // the interval runs from the end of the last event, during the update that follows it
      if (tracking && !probe_active && !idle_gap && interval_count != 16'hFFFF)
        interval_count <= interval_count + 16'd1;

      if (busy && timer_step == step && step_timer >= step_limit && state != S_TIMEOUT) begin
        state        <= S_TIMEOUT;
        timeout_step <= step;
      end else if (tracking && event_timer >= timeout[8*24 +: 24] && state != S_TIMEOUT) begin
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
            h1_base  <= h1_reg;
            op       <= OP_PRELOAD;
            arg_vref <= vref_reg;
            arg_h1   <= h1_reg;
            pattern  <= PATTERN_IDLE;
            step     <= STEP_CALIBRATE;
            state    <= S_CAL_START;
          end

          // one command has reached the bits
          S_SYNC: state <= sync_return;

          // offset calibration, hi pair then lo pair
          S_CAL_START: begin
            cal_enable <= 1'b1;
            force_pair <= cal_pass ? FORCE_LO : FORCE_HI;
            cal_step   <= -6'sd31;
            op         <= OP_CAL_BEGIN;
            state      <= S_CAL_STEP;
          end

          S_CAL_STEP: begin
            op          <= OP_CAL_SET;
            arg_mode    <= {1'b0, cal_pass};
            arg_step    <= cal_step;
            meas_words  <= 11'd4;
            meas_return <= S_CAL_EVAL;
            state       <= S_MEAS_MOVE;
          end

          S_CAL_EVAL: begin
            op          <= OP_CAL_EVAL;
            sync_return <= S_CAL_CHECK;
            state       <= S_SYNC;
          end

          S_CAL_CHECK: begin
            if (all_cal_done || cal_step == 6'sd31) begin
              state <= S_CAL_NEXT;
            end else begin
              cal_step <= cal_step + 6'sd1;
              state    <= S_CAL_STEP;
            end
          end

          S_CAL_NEXT: begin
            if (!cal_pass) begin
              cal_pass <= 1'b1;
              state    <= S_CAL_START;
            end else begin
              cal_pass   <= 1'b0;
              cal_enable <= 1'b0;
              force_pair <= FORCE_NONE;
              step       <= (step == STEP_CALIBRATE) ? STEP_DELAY_SCAN : STEP_RECENTRE;
              state      <= S_SCAN_START;
            end
          end

          // delay scan over every code
          S_SCAN_START: begin
            pattern   <= PATTERN_PRBS7;
            scan_code <= '0;
            op        <= OP_SCAN_BEGIN;
            arg_flag  <= h1_scan;
            state     <= S_SCAN_STEP;
          end

          S_SCAN_STEP: begin
            op          <= OP_TARGET;
            arg_code    <= scan_code;
            meas_words  <= burst_words;
            meas_return <= S_SCAN_EVAL;
            state       <= S_MEAS_MOVE;
          end

          S_SCAN_EVAL: begin
            op       <= OP_SCAN_EVAL;
            arg_code <= scan_code;
            if (scan_code == 6'd63) begin
              bit_index   <= '0;
              sync_return <= S_AN_BIT;
              state       <= S_SYNC;
            end else begin
              scan_code <= scan_code + 6'd1;
              state     <= S_SCAN_STEP;
            end
          end

          // window search, one bit at a time, on shared arithmetic
          S_AN_BIT: begin
            an_pos        <= '0;
            an_prev_valid <= 1'b0;
            state         <= S_AN_RUN;
          end

          S_AN_RUN: begin
            logic [6:0] first_pass, first_fail;
            logic [5:0] run_end;
            first_pass = first_from(sel_pass, an_pos);
            first_fail = first_from(~sel_pass, (first_pass > 7'd63) ? 7'd64 : first_pass);
            run_end    = (first_fail > 7'd63) ? 6'd63 : 6'(first_fail - 7'd1);
            if (first_pass > 7'd63) begin
              state <= S_AN_NEXT;
            end else if (first_pass == 7'd0) begin
              // left edge beyond code 0: take the next window's left edge, one UI earlier
              if (run_end == 6'd63) begin
                state <= S_AN_NEXT;
              end else begin
                an_right_code <= run_end;
                an_right_wrap <= 1'b0;
                an_prev_end   <= run_end;
                an_prev_valid <= 1'b1;
                an_pos        <= {1'b0, run_end} + 7'd1;
                state         <= S_AN_RUN2;
              end
            end else if (run_end == 6'd63) begin
              // right edge beyond code 63: take the previous window's right edge, one UI later
              if (!an_prev_valid) begin
                state <= S_AN_NEXT;
              end else begin
                an_left_code  <= first_pass[5:0];
                an_left_wrap  <= 1'b0;
                an_right_code <= an_prev_end;
                an_right_wrap <= 1'b1;
                an_prev_end   <= run_end;
                an_pos        <= 7'd64;
                strobe_index  <= first_pass[5:0];
                state         <= S_AN_LEFT;
              end
            end else begin
              an_left_code  <= first_pass[5:0];
              an_left_wrap  <= 1'b0;
              an_right_code <= run_end;
              an_right_wrap <= 1'b0;
              an_prev_end   <= run_end;
              an_prev_valid <= 1'b1;
              an_pos        <= {1'b0, run_end} + 7'd1;
              strobe_index  <= first_pass[5:0];
              state         <= S_AN_LEFT;
            end
          end

          S_AN_RUN2: begin
            logic [6:0] next_pass;
            next_pass = first_from(sel_pass, an_pos);
            if (next_pass > 7'd63) begin
              state <= S_AN_NEXT;
            end else begin
              an_left_code <= next_pass[5:0];
              an_left_wrap <= 1'b1;
              an_pos       <= next_pass;
              strobe_index <= next_pass[5:0];
              state        <= S_AN_LEFT;
            end
          end

          S_AN_LEFT: begin
            an_left      <= an_left_wrap ? strobe_signed - ui_signed : strobe_signed;
            strobe_index <= an_right_code;
            state        <= S_AN_RIGHT;
          end

          S_AN_RIGHT: begin
            logic signed [18:0] right;
            right          = an_right_wrap ? strobe_signed + ui_signed : strobe_signed;
            an_right      <= right;
            search_target <= (an_left + right) >>> 1;
            search_return <= S_AN_FETCH;
            search_code   <= '0;
            search_bit    <= 3'd5;
            strobe_index  <= 6'd32;
            state         <= S_SRCH_ITER;
          end

          S_AN_FETCH: begin
            strobe_index <= search_code;
            state        <= S_AN_MARGIN;
          end

          // taken when the nearest code lies within the margin of the centre and outside it from both edges
          S_AN_MARGIN: begin
            if (strobe_signed - an_left >= margin_signed && an_right - strobe_signed >= margin_signed
                && distance(strobe_signed, search_target) <= margin_signed) begin
              op             <= OP_SEL_WINDOW;
              arg_flag       <= !bit_best_valid[bit_index]
                                || an_right - an_left > bit_right[bit_index] - bit_left[bit_index];
              arg_h1         <= h1_try;
              arg_code       <= search_code;
              arg_left       <= an_left;
              arg_right      <= an_right;
              arg_left_code  <= an_left_code;
              arg_right_code <= an_right_code;
              arg_left_wrap  <= an_left_wrap ? -3'sd1 : 3'sd0;
              arg_right_wrap <= an_right_wrap ? 3'sd1 : 3'sd0;
              state          <= S_AN_NEXT;
            end else begin
              state <= S_AN_RUN;
            end
          end

          S_AN_NEXT: begin
            if (bit_index == 4'(BITS - 1)) begin
              sync_return <= S_SCAN_DONE;
              state       <= S_SYNC;
            end else begin
              bit_index <= bit_index + 4'd1;
              state     <= S_AN_BIT;
            end
          end

          S_SCAN_DONE: begin
            if (h1_scan) begin
              h1_index <= h1_index + 2'd1;
              if (h1_index == 2'(H1_CANDIDATES - 1)) state <= S_H1_DONE;
              else                                   state <= S_H1_NEXT;
            end else begin
              op <= OP_SCAN_DONE;
              if (step == STEP_DELAY_SCAN) begin
                step  <= STEP_VREF_SCAN;
                state <= S_VREF_START;
              end else begin
                step  <= STEP_ALIGN;
                state <= S_ALIGN_START;
              end
            end
          end

          // vref scan at each bit's delay centre, hi and lo moved together
          S_VREF_START: begin
            vref_scan <= VREF_FIRST;
            op        <= OP_VREF_BEGIN;
            state     <= S_VREF_STEP;
          end

          S_VREF_STEP: begin
            op          <= OP_DAC;
            arg_vref    <= vref_scan;
            meas_words  <= burst_words;
            meas_return <= S_VREF_EVAL;
            state       <= S_MEAS_MOVE;
          end

          S_VREF_EVAL: begin
            op       <= OP_VREF_EVAL;
            arg_vref <= vref_scan;
            arg_flag <= vref_scan == VREF_LAST;
            if (vref_scan == VREF_LAST) begin
              state <= S_VREF_DONE;
            end else begin
              vref_scan <= vref_scan + 7'd1;
              state     <= S_VREF_STEP;
            end
          end

          S_VREF_DONE: begin
            op       <= OP_VREF_DONE;
            step     <= STEP_H1_SCAN;
            h1_index <= '0;
            h1_scan  <= 1'b1;
            state    <= S_H1_NEXT;
          end

          // h1 scan: a delay scan at each candidate, the widest window wins
          S_H1_NEXT: begin
            logic signed [7:0] candidate;
            candidate = $signed({2'd0, h1_base}) + 8'(h1_offset(h1_index));
            if (candidate < 0 || candidate > $signed({2'd0, H1_MAX})) begin
              h1_index <= h1_index + 2'd1;
              if (h1_index == 2'(H1_CANDIDATES - 1)) state <= S_H1_DONE;
            end else begin
              h1_try <= candidate[5:0];
              op     <= OP_H1_TRY;
              arg_h1 <= candidate[5:0];
              state  <= S_SCAN_START;
            end
          end

          S_H1_DONE: begin
            op      <= OP_H1_DONE;
            h1_scan <= 1'b0;
            pattern <= PATTERN_IDLE;
            step    <= STEP_RECALIBRATE;
            state   <= S_CAL_START;
          end

          // align
          S_ALIGN_START: begin
            pattern     <= PATTERN_ALIGN;
            op          <= OP_ALIGN_BEGIN;
            wait_count  <= 8'(DRAM_LATENCY_WORDS + PIPE_WORDS) + {2'd0, settle_words};
            wait_return <= S_ALIGN_RUN;
            state       <= S_WAIT;
          end

          S_ALIGN_RUN: begin
            op <= OP_ALIGN;
            if (all_settled) begin
              op    <= OP_TRAIN_END;
              state <= S_TRAIN_END;
            end
          end

          S_TRAIN_END: begin
            logic any_failed;
            any_failed = 1'b0;
            for (int i = 0; i < BITS; i++)
              any_failed = any_failed | bit_failed[i];
            busy    <= 1'b0;
            done    <= 1'b1;
            fail    <= any_failed;
            pattern <= PATTERN_USER;
            if (!any_failed) begin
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
            event_timer <= '0;
            if (start) begin
              tracking <= 1'b0;
              busy     <= 1'b1;
              done     <= 1'b0;
              fail     <= 1'b0;
              step     <= STEP_PRELOAD;
              state    <= S_PRELOAD;
            end else if (track_en && !write_mode) begin
              if (interval_count >= track_interval) begin
                if (delay_count == 2'd3) event_index <= gap_next ? EVENT_GAP : EVENT_VREF;
                else                     event_index <= EVENT_DELAY;
                state <= S_EVENT_START;
              end
            end
          end

          S_EVENT_START: begin
            bit_index   <= '0;
            delay_event <= event_index == EVENT_DELAY;
            right_side  <= 1'b0;
            if (event_index == EVENT_GAP) begin
              // user words still in flight are sampled before the samplers are tied off
              idle_gap    <= 1'b1;
              pattern     <= PATTERN_IDLE;
              wait_count  <= 8'(DRAM_LATENCY_WORDS + PIPE_WORDS);
              wait_return <= S_GAP_START;
              state       <= S_WAIT;
            end else if (event_index == EVENT_DELAY) begin
              cursor <= '0;
              state  <= S_MAP_BIT;
            end else begin
              state <= S_PROBE_ON;
            end
          end

          // an edge whose probes would leave the range is moved to its equivalent one UI away
          S_MAP_BIT: begin
            logic [5:0] found;
            logic [5:0] code;
            found = first_at(bit_map, cursor);
            code  = found[0] ? bit_right_code[found[4:1]] : bit_left_code[found[4:1]];
            bit_index <= found[4:1];
            map_right <= found[0];
            map_up    <= code < 6'(probe_codes);
            cursor    <= found + 6'd1;
            if (found == 6'd32) begin
              cursor <= '0;
              state  <= S_START_BIT;
            end else begin
              strobe_index <= code;
              state        <= S_MAP_FETCH;
            end
          end

          // the middle of the window one UI away, where the probes of an edge probed there start
          S_START_BIT: begin
            logic [5:0]         found;
            logic signed [18:0] middle;
            logic signed [2:0]  wrap;
            found  = first_at(bit_wrapped, cursor);
            middle = (bit_left[found[4:1]] + bit_right[found[4:1]]) >>> 1;
            wrap   = found[0] ? bit_right_wrap[found[4:1]] : bit_left_wrap[found[4:1]];
            bit_index <= found[4:1];
            map_right <= found[0];
            cursor    <= found + 6'd1;
            if (found == 6'd32) begin
              state <= S_PROBE_ON;
            end else begin
              search_target <= middle - wrap_units(wrap);
              search_return <= S_START_SET;
              search_code   <= '0;
              search_bit    <= 3'd5;
              strobe_index  <= 6'd32;
              state         <= S_SRCH_ITER;
            end
          end

          S_START_SET: begin
            op       <= OP_SEL_START;
            arg_mode <= {1'b0, map_right};
            arg_code <= search_code;
            state    <= S_START_BIT;
          end

          S_MAP_FETCH: begin
            search_target <= map_up ? strobe_signed + ui_signed : strobe_signed - ui_signed;
            search_return <= S_MAP_SET;
            search_code   <= '0;
            search_bit    <= 3'd5;
            strobe_index  <= 6'd32;
            state         <= S_SRCH_ITER;
          end

          S_MAP_SET: begin
            logic signed [2:0] shift;
            shift          = map_up ? -3'sd1 : 3'sd1;
            op             <= OP_SEL_EDGE;
            arg_left       <= bit_left[bit_index];
            arg_right      <= bit_right[bit_index];
            arg_left_code  <= bit_left_code[bit_index];
            arg_right_code <= bit_right_code[bit_index];
            arg_left_wrap  <= bit_left_wrap[bit_index];
            arg_right_wrap <= bit_right_wrap[bit_index];
            if (map_right) begin
              arg_right_code <= search_code;
              arg_right_wrap <= bit_right_wrap[bit_index] + shift;
            end else begin
              arg_left_code <= search_code;
              arg_left_wrap <= bit_left_wrap[bit_index] + shift;
            end
            sync_return <= S_MAP_BIT;
            state       <= S_SYNC;
          end

          // probes, all bits at once: inside the edge, then outside it. A delay probe also checks every word
          // sampled on the walk out from the strobe, so that a probe can pass only if the window reaches it
          // without a gap, never in the next eye
          S_PROBE_ON: begin
            probe_active <= 1'b1;
            pattern      <= PATTERN_PRBS7;
            wait_count   <= 8'(DRAM_LATENCY_WORDS + PIPE_WORDS + 1);
            wait_return  <= S_PROBE_START;
            state        <= S_WAIT;
          end

          S_PROBE_START: begin
            if (delay_event) begin
              op          <= OP_PROBE_START;
              arg_mode    <= {1'b0, right_side};
              meas_keep   <= 1'b0;
              meas_words  <= 11'd0;
              meas_return <= S_PROBE_SIDE;
              state       <= S_MEAS_MOVE;
            end else begin
              state <= S_PROBE_SIDE;
            end
          end

          S_PROBE_SIDE: begin
            op          <= OP_PROBE_SET;
            arg_flag    <= !delay_event;
            arg_mode    <= {1'b1, right_side};
            count_clear <= 1'b1;
            count_watch <= delay_event;
            meas_keep   <= 1'b1;
            meas_words  <= burst_words;
            meas_return <= S_PROBE_EVAL;
            state       <= S_MEAS_MOVE;
          end

          S_PROBE_EVAL: begin
            op          <= OP_PROBE_EVAL;
            sync_return <= S_PROBE_NEXT;
            state       <= S_SYNC;
          end

          S_PROBE_NEXT: begin
            if (arg_mode[1]) begin
              arg_mode[1] <= 1'b0;
              op          <= OP_PROBE_SET;
              state       <= S_MEAS_MOVE;
            end else begin
              if (delay_event) op <= OP_EDGE_UPDATE;
              else             op <= OP_VREF_UPDATE;
              count_watch <= 1'b0;
              sync_return <= S_PROBE_TURN;
              state       <= S_SYNC;
            end
          end

          // the low edge first, then the high edge
          S_PROBE_TURN: begin
            right_side <= 1'b1;
            meas_keep  <= 1'b0;
            if (right_side) state <= S_RESTORE;
            else            state <= S_PROBE_START;
          end

          // idle gap: one sampler of every bit stepped toward its flip
          S_GAP_START: begin
            cal_enable  <= 1'b1;
            force_pair  <= gap_sampler[0] ? FORCE_LO : FORCE_HI;
            op          <= OP_GAP_BEGIN;
            arg_mode    <= gap_sampler;
            gap_steps   <= '0;
            meas_words  <= 11'd4;
            meas_return <= S_GAP_FIRST;
            state       <= S_MEAS_MOVE;
          end

          S_GAP_FIRST: begin
            op    <= OP_GAP_FIRST;
            state <= S_GAP_STEP;
          end

          S_GAP_STEP: begin
            op          <= OP_GAP_STEP;
            gap_steps   <= gap_steps + 3'd1;
            meas_return <= S_GAP_EVAL;
            state       <= S_MEAS_MOVE;
          end

          S_GAP_EVAL: begin
            op          <= OP_GAP_EVAL;
            sync_return <= S_GAP_CHECK;
            state       <= S_SYNC;
          end

          S_GAP_CHECK: begin
            if (all_gap_done || gap_steps == 3'(GAP_TRIM_STEPS)) begin
              cal_enable  <= 1'b0;
              force_pair  <= FORCE_NONE;
              gap_sampler <= gap_sampler + 2'd1;
              state       <= S_RESTORE;
            end else begin
              state <= S_GAP_STEP;
            end
          end

          // back to the working codes, then user data
          S_RESTORE: begin
            op          <= OP_RESTORE;
            sync_return <= S_EVENT_END;
            state       <= S_SYNC;
          end

          // user data waits for ref_dac to settle back from a Vref probe
          S_EVENT_END: begin
            if (all_at_target) begin
              wait_count  <= (event_index == EVENT_VREF && !switching) ? {2'd0, settle_words} : 8'd0;
              wait_return <= S_EVENT_USER;
              state       <= S_WAIT;
            end
          end

          S_EVENT_USER: begin
            pattern     <= PATTERN_USER;
            wait_count  <= 8'(DRAM_LATENCY_WORDS + PIPE_WORDS);
            wait_return <= S_EVENT_CLOSE;
            state       <= S_WAIT;
          end

          S_EVENT_CLOSE: begin
            probe_active <= 1'b0;
            idle_gap     <= 1'b0;
            bit_index      <= '0;
            cursor         <= '0;
            switching      <= 1'b0;
            interval_count <= '0;
            if (!switching) begin
              delay_count <= delay_count + 2'd1;
              if (delay_count == 2'd3) gap_next <= !gap_next;
            end
            if (delay_event && !switching) begin
              strobe_index <= 6'd0;
              state        <= S_UPD_FIRST;
            end else begin
              delay_event <= 1'b0;
              state       <= S_TRACK_WAIT;
            end
          end

          // edge units and centre step of a delay probe, one bit at a time, while user data flows
          S_UPD_FIRST: begin
            strobe_first <= strobe_signed;
            strobe_index <= 6'd63;
            state        <= S_UPD_LAST;
          end

          S_UPD_LAST: begin
            strobe_last <= strobe_signed;
            state       <= S_UPD_BIT;
          end

          // only bits whose edges moved or whose strobe is still stepping
          S_UPD_BIT: begin
            logic [5:0] found;
            found = first_at({16'd0, bit_dirty}, cursor);
            bit_index    <= found[3:0];
            cursor       <= found + 6'd1;
            strobe_index <= bit_left_code[found[3:0]];
            if (found == 6'd32) begin
              delay_event <= 1'b0;
              state       <= S_SW_START;
            end else begin
              state <= S_UPD_LEFT;
            end
          end

          S_UPD_LEFT: begin
            edge_units   <= strobe_signed + wrap_units(bit_left_wrap[bit_index]);
            strobe_index <= bit_right_code[bit_index];
            state        <= S_UPD_RIGHT;
          end

          S_UPD_RIGHT: begin
            logic signed [18:0] left, right;
            left  = edge_units;
            right = strobe_signed + wrap_units(bit_right_wrap[bit_index]);
            op             <= OP_SEL_EDGE;
            arg_left       <= left;
            arg_right      <= right;
            arg_left_code  <= bit_left_code[bit_index];
            arg_right_code <= bit_right_code[bit_index];
            arg_left_wrap  <= bit_left_wrap[bit_index];
            arg_right_wrap <= bit_right_wrap[bit_index];
            centre_units   <= (left + right) >>> 1;
            strobe_index   <= bit_centre[bit_index];
            state          <= S_UPD_CENTRE;
          end

          S_UPD_CENTRE: begin
            logic [5:0] code;
            code = bit_centre[bit_index];
            centre_strobe <= strobe_signed;
            if (centre_units > strobe_signed && code != 6'd63) begin
              centre_way   <= 2'sd1;
              strobe_index <= code + 6'd1;
            end else if (centre_units < strobe_signed && code != 6'd0) begin
              centre_way   <= -2'sd1;
              strobe_index <= code - 6'd1;
            end else begin
              centre_way <= 2'sd0;
            end
            state <= S_UPD_STEP;
          end

          // one code toward the centre, unless the strobe has just moved away from a failed edge; a centre
          // more than the margin beyond the range is followed into the window one UI away
          S_UPD_STEP: begin
            logic [5:0] code;
            logic [1:0] way;
            code = bit_centre[bit_index];
            way  = 2'd0;
            if (centre_units < strobe_first - margin_signed && centre_units + ui_signed <= strobe_last)
              way = 2'd1;
            else if (centre_units > strobe_last + margin_signed && centre_units - ui_signed >= strobe_first)
              way = 2'd2;
            if (!bit_jumped[bit_index] && centre_way != 2'sd0
                && distance(strobe_signed, centre_units) < distance(centre_strobe, centre_units))
              code = (centre_way > 0) ? code + 6'd1 : code - 6'd1;
            op          <= OP_SEL_CENTRE;
            arg_code    <= code;
            arg_switch  <= way;
            arg_flag    <= 1'b1;
            sync_return <= S_UPD_BIT;
            state       <= S_SYNC;
          end

          // window switch: the strobe walks one UI under probe_active and the slip takes up the bit
          S_SW_START: begin
            bit_index <= '0;
            if (any_switch) state <= S_SW_BIT;
            else            state <= S_TRACK_WAIT;
          end

          S_SW_BIT: begin
            logic signed [18:0] middle;
            middle = (bit_left[bit_index] + bit_right[bit_index]) >>> 1;
            if (bit_switch[bit_index] == 2'd0) begin
              if (bit_index == 4'(BITS - 1)) state <= S_SW_ON;
              else                           bit_index <= bit_index + 4'd1;
            end else begin
              search_target <= (bit_switch[bit_index] == 2'd1) ? middle + ui_signed : middle - ui_signed;
              search_return <= S_SW_SET;
              search_code   <= '0;
              search_bit    <= 3'd5;
              strobe_index  <= 6'd32;
              state         <= S_SRCH_ITER;
            end
          end

          S_SW_SET: begin
            op         <= OP_SEL_CENTRE;
            arg_code   <= search_code;
            arg_switch <= bit_switch[bit_index];
            arg_flag   <= 1'b0;
            if (bit_index == 4'(BITS - 1)) begin
              state <= S_SW_ON;
            end else begin
              bit_index <= bit_index + 4'd1;
              state     <= S_SW_BIT;
            end
          end

          S_SW_ON: begin
            switching    <= 1'b1;
            probe_active <= 1'b1;
            pattern      <= PATTERN_PRBS7;
            state        <= S_SW_APPLY;
          end

          S_SW_APPLY: begin
            op          <= OP_SWITCH_APPLY;
            sync_return <= S_EVENT_END;
            state       <= S_SYNC;
          end

          // measurement: codes reached, settle, then count words
          S_MEAS_MOVE: begin
            if (all_at_target && op == OP_NONE) begin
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
              state         <= S_MEAS_COUNT;
            end else begin
              wait_count <= wait_count - 8'd1;
            end
          end

          S_MEAS_COUNT: begin
            if (!count_clear && !count_restart && all_words_done) begin
              count_en <= 1'b0;
              state    <= meas_return;
            end
          end

          S_WAIT: begin
            if (wait_count == 8'd0) state <= wait_return;
            else                    wait_count <= wait_count - 8'd1;
          end

          // nearest strobe-table code to search_target; the table must rise with the code
          S_SRCH_ITER: begin
            logic [5:0] code;
            code = (strobe_signed <= search_target) ? strobe_index : search_code;
            search_code <= code;
            if (search_bit == 3'd0) begin
              strobe_index <= code;
              state        <= S_SRCH_LOW;
            end else begin
              strobe_index <= code | (6'd1 << (search_bit - 3'd1));
              search_bit   <= search_bit - 3'd1;
            end
          end

          S_SRCH_LOW: begin
            search_low   <= strobe_signed;
            strobe_index <= (search_code == 6'd63) ? 6'd63 : search_code + 6'd1;
            state        <= S_SRCH_HIGH;
          end

          S_SRCH_HIGH: begin
            if (search_code != 6'd63 && strobe_signed - search_target < search_target - search_low)
              search_code <= search_code + 6'd1;
            state <= search_return;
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
            h1_scan      <= 1'b0;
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
  assign count_limit  = meas_words;
  assign dram_pattern = pattern;
  assign track_active = tracking && track_en;
  assign bit_value    = bit_values[bit_select];

  always_comb begin
    logic any_cal_fail;
    any_cal_fail = 1'b0;
    for (int i = 0; i < BITS; i++)
      any_cal_fail = any_cal_fail | bit_cal_fail[i];
    status = {15'd0, any_cal_fail, timeout_step, timed_out, fail, done, busy, 4'd0, step};
  end

endmodule
