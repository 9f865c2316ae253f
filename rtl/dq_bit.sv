module dq_bit
  import dq_logic_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,

  input  bit_op_t            op,
  input  logic               selected,
  input  logic [5:0]         arg_code,
  input  logic signed [5:0]  arg_step,
  input  logic [6:0]         arg_vref,
  input  logic [5:0]         arg_h1,
  input  logic [1:0]         arg_mode,
  input  logic               arg_flag,
  input  logic signed [18:0] arg_left,
  input  logic signed [18:0] arg_right,
  input  logic [5:0]         arg_left_code,
  input  logic [5:0]         arg_right_code,
  input  logic signed [2:0]  arg_left_wrap,
  input  logic signed [2:0]  arg_right_wrap,
  input  logic [1:0]         arg_switch,
  input  logic [3:0]         probe_codes,
  input  logic signed [18:0] ui_units,

  input  logic [10:0]        meas_words,
  input  logic [18:0]        total_low,
  input  logic [18:0]        total_high,
  input  logic [10:0]        words,
  input  logic               error,
  input  logic [15:0]        ones,
  input  logic [6:0]         ones_even,
  input  logic [6:0]         ones_odd,
  input  logic [31:0]        rd_word,
  input  logic               rd_valid,
  input  logic [5:0]         delay_code,

  output logic [5:0]         target,
  output logic [5:0]         centre,
  output logic [63:0]        pass_vec,
  output logic               best_valid,
  output logic signed [18:0] left_edge,
  output logic signed [18:0] right_edge,
  output logic [5:0]         left_code,
  output logic [5:0]         right_code,
  output logic signed [2:0]  left_wrap,
  output logic signed [2:0]  right_wrap,
  output logic               jumped,
  output logic               dirty,
  output logic               map_left,
  output logic               map_right,
  output logic               wrapped_left,
  output logic               wrapped_right,
  output logic [1:0]         switch_way,
  output logic [1:0]         cal_done,
  output logic               gap_done,
  output logic               words_done,
  output logic               settled,
  output logic               failed,
  output logic               cal_failure,
  output logic [6:0]         hi,
  output logic [6:0]         lo,
  output logic [23:0]        trim,
  output logic [5:0]         slip,
  input  logic [3:0]         field,
  output logic [31:0]        value
);

  localparam int ALIGN_VERIFY = 4;

  logic [6:0]        vref, dac_level;
  logic [5:0]        h1, dac_spread, best_h1;
  logic signed [5:0] trim_value [4];
  logic [3:0]        cal_fail;
  logic [6:0]        cal_prev [2];
  logic [6:0]        vref_low, vref_high, run_start;
  logic              run_open;
  logic [7:0]        best_len;
  logic              locked;
  logic [2:0]        verify;
  logic [1:0]        holdoff;
  logic [6:0]        attempts;
  logic [3:0]        flags;
  logic              win_found;
  logic              pass_out, pass_in, gap_up;
  logic [5:0]        start_left, start_right;

  logic [18:0]       ones5;
  logic              burst_pass;
  logic [6:0]        count_e, count_o;
  logic signed [9:0] probe_offset;

  assign ones5        = {ones, 2'b00} + {3'd0, ones};
  assign words_done   = words >= meas_words;
  // the ones test keeps a lane stuck at 0 or 1 from passing the self-synchronising check
  assign burst_pass   = words_done && !error && ones5 >= total_low && ones5 <= total_high;
  // the slip shifts even stream bits onto odd word bits
  assign count_e      = slip[0] ? ones_odd : ones_even;
  assign count_o      = slip[0] ? ones_even : ones_odd;
  assign probe_offset = $signed({6'd0, probe_codes});
  assign settled      = locked || failed;
  assign cal_failure  = |cal_fail;
  // an edge whose probes would leave the range
  assign map_left     = left_code < 6'(probe_codes) || left_code > 6'd63 - 6'(probe_codes);
  assign map_right    = right_code < 6'(probe_codes) || right_code > 6'd63 - 6'(probe_codes);
  assign wrapped_left  = left_wrap != 3'sd0;
  assign wrapped_right = right_wrap != 3'sd0;

  function automatic logic [5:0] clamp_code(input logic signed [9:0] code);
    if (code < 0)       return 6'd0;
    else if (code > 63) return 6'd63;
    else                return code[5:0];
  endfunction

  function automatic logic [6:0] clamp_vref(input logic signed [9:0] level, input logic [5:0] spread);
    logic signed [9:0] low, high;
    low  = $signed({4'd0, spread});
    high = 10'sd127 - $signed({4'd0, spread});
    if (level < low)       return low[6:0];
    else if (level > high) return high[6:0];
    else                   return level[6:0];
  endfunction

  function automatic logic [6:0] distance32(input logic [6:0] count);
    return (count > 7'd32) ? count - 7'd32 : 7'd32 - count;
  endfunction

  function automatic logic signed [9:0] wide(input logic [6:0] code);
    return $signed({3'd0, code});
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target      <= '0;
      centre      <= '0;
      vref        <= RESET_VREF;
      h1          <= RESET_H1[5:0];
      dac_level   <= RESET_VREF;
      dac_spread  <= RESET_H1[5:0];
      for (int s = 0; s < 4; s++)
        trim_value[s] <= '0;
      cal_fail    <= '0;
      cal_done    <= '0;
      cal_prev[0] <= '0;
      cal_prev[1] <= '0;
      pass_vec    <= '0;
      win_found   <= 1'b0;
      best_valid  <= 1'b0;
      best_h1     <= '0;
      left_edge   <= '0;
      right_edge  <= '0;
      left_code   <= '0;
      right_code  <= '0;
      left_wrap   <= '0;
      right_wrap  <= '0;
      vref_low    <= '0;
      vref_high   <= '0;
      run_start   <= '0;
      run_open    <= 1'b0;
      best_len    <= '0;
      slip        <= 6'd32;
      locked      <= 1'b0;
      verify      <= '0;
      holdoff     <= '0;
      attempts    <= '0;
      failed      <= 1'b0;
      flags       <= '0;
      pass_out    <= 1'b0;
      pass_in     <= 1'b0;
      jumped      <= 1'b0;
      dirty       <= 1'b0;
      switch_way  <= '0;
      gap_up      <= 1'b0;
      gap_done    <= 1'b0;
      start_left  <= '0;
      start_right <= '0;
    end else begin
      case (op)

        OP_PRELOAD: begin
          vref       <= arg_vref;
          h1         <= arg_h1;
          dac_level  <= arg_vref;
          dac_spread <= arg_h1;
          cal_fail   <= '0;
          failed     <= 1'b0;
          flags      <= '0;
          slip       <= 6'd32;
          win_found  <= 1'b0;
          left_edge  <= '0;
          right_edge <= '0;
          left_code  <= '0;
          right_code <= '0;
          left_wrap  <= '0;
          right_wrap <= '0;
          vref_low   <= '0;
          vref_high  <= '0;
          switch_way <= '0;
          for (int s = 0; s < 4; s++)
            trim_value[s] <= '0;
        end

        // calibration of one pair, arg_mode[0] picks the lo pair
        OP_CAL_BEGIN: cal_done <= 2'b00;

        OP_CAL_SET: begin
          if (!cal_done[0]) trim_value[{1'b0, arg_mode[0]}] <= arg_step;
          if (!cal_done[1]) trim_value[{1'b1, arg_mode[0]}] <= arg_step;
        end

        OP_CAL_EVAL: begin
          for (int k = 0; k < 2; k++) begin
            logic [6:0] count;
            logic       majority;
            logic [1:0] sampler;
            count    = (k == 0) ? count_e : count_o;
            majority = count > 7'd32;
            sampler  = {1'(k), arg_mode[0]};
            if (!cal_done[k]) begin
              if (arg_step == -6'sd31 && !majority) begin
                // threshold above the input even at the lowest trim
                cal_done[k]       <= 1'b1;
                cal_fail[sampler] <= 1'b1;
              end else if (!majority) begin
                cal_done[k]       <= 1'b1;
                cal_fail[sampler] <= 1'b0;
                if (distance32(count) >= distance32(cal_prev[k]))
                  trim_value[sampler] <= arg_step - 6'sd1;
              end else if (arg_step == 6'sd31) begin
                cal_done[k]       <= 1'b1;
                cal_fail[sampler] <= 1'b1;
              end else begin
                cal_prev[k] <= count;
              end
            end
          end
        end

        // delay scans; arg_flag keeps the best window of an h1 scan
        OP_SCAN_BEGIN: begin
          pass_vec  <= '0;
          win_found <= 1'b0;
          if (!arg_flag) best_valid <= 1'b0;
        end

        OP_TARGET: target <= arg_code;

        OP_SCAN_EVAL: pass_vec[arg_code] <= burst_pass;

        OP_SCAN_DONE: begin
          target <= centre;
          if (!win_found) begin
            failed                      <= 1'b1;
            flags[BIT_STATUS_NO_WINDOW] <= 1'b1;
          end
        end

        // vref scan at the delay centre
        OP_VREF_BEGIN: begin
          run_open <= 1'b0;
          best_len <= '0;
        end

        OP_DAC: begin
          dac_level  <= arg_vref;
          dac_spread <= h1;
        end

        OP_VREF_EVAL: begin
          logic       good;
          logic [6:0] first;
          good  = burst_pass && {1'b0, arg_vref} + {2'd0, h1} <= 8'd127 && arg_vref >= {1'b0, h1};
          first = run_open ? run_start : arg_vref;
          if (good && !run_open)
            run_start <= arg_vref;
          // a run closes at its first failing code or at the end of the scan
          if (run_open && !good) begin
            if ({1'b0, arg_vref - run_start} > best_len) begin
              best_len  <= {1'b0, arg_vref - run_start};
              vref_low  <= run_start;
              vref_high <= arg_vref - 7'd1;
            end
          end else if (good && arg_flag) begin
            if ({1'b0, arg_vref - first} + 8'd1 > best_len) begin
              best_len  <= {1'b0, arg_vref - first} + 8'd1;
              vref_low  <= first;
              vref_high <= arg_vref;
            end
          end
          run_open <= good;
        end

        OP_VREF_DONE: begin
          logic [6:0] middle;
          middle     = 7'(({1'b0, vref_low} + {1'b0, vref_high}) >> 1);
          dac_spread <= h1;
          if (best_len != 8'd0) begin
            vref      <= middle;
            dac_level <= middle;
          end else begin
            if (!failed) flags[BIT_STATUS_NO_VREF] <= 1'b1;
            failed    <= 1'b1;
            dac_level <= vref;
          end
          best_valid <= 1'b0;
        end

        // h1 scan
        OP_H1_TRY: begin
          dac_level  <= vref;
          dac_spread <= arg_h1;
        end

        OP_H1_DONE: begin
          dac_level <= vref;
          target    <= centre;
          if (best_valid) begin
            h1         <= best_h1;
            dac_spread <= best_h1;
          end else begin
            if (!failed) flags[BIT_STATUS_NO_WINDOW] <= 1'b1;
            failed     <= 1'b1;
            dac_spread <= h1;
          end
        end

        // align: slip until the word matches, then verify
        OP_ALIGN_BEGIN: begin
          slip     <= 6'd32;
          locked   <= 1'b0;
          verify   <= '0;
          holdoff  <= '0;
          attempts <= '0;
        end

        OP_ALIGN: begin
          if (!failed && !locked && rd_valid) begin
            if (holdoff != 2'd0) begin
              holdoff <= holdoff - 2'd1;
            end else if (rd_word == ALIGN_WORD) begin
              verify <= verify + 3'd1;
              if (verify == 3'(ALIGN_VERIFY - 1))
                locked <= 1'b1;
            end else if (attempts == 7'd64) begin
              failed                     <= 1'b1;
              flags[BIT_STATUS_NO_ALIGN] <= 1'b1;
            end else begin
              verify   <= '0;
              slip     <= {1'b1, slip[4:0] + 5'd1};
              attempts <= attempts + 7'd1;
              holdoff  <= 2'd2;
            end
          end
        end

        OP_TRAIN_END: begin
          flags[BIT_STATUS_TRAINED] <= !failed;
          dirty                     <= 1'b1;
        end

        // a delay probe walks out from the middle of the window of its own UI: the strobe, or for an edge
        // probed one UI away the code nearest the middle of that window
        OP_PROBE_START: begin
          if (arg_mode[0]) target <= wrapped_right ? start_right : centre;
          else             target <= wrapped_left ? start_left : centre;
        end

        // probes: arg_flag picks vref, arg_mode[0] the right or high edge, arg_mode[1] the inside probe
        OP_PROBE_SET: begin
          logic signed [9:0] edge_code, outward;
          outward = arg_mode[0] ? probe_offset : -probe_offset;
          if (arg_flag) begin
            edge_code  = wide(arg_mode[0] ? vref_high : vref_low);
            dac_level  <= clamp_vref(arg_mode[1] ? edge_code - outward : edge_code + outward, h1);
            dac_spread <= h1;
          end else begin
            edge_code = $signed({4'd0, arg_mode[0] ? right_code : left_code});
            target <= clamp_code(arg_mode[1] ? edge_code - outward : edge_code + outward);
          end
        end

        OP_PROBE_EVAL: begin
          if (arg_mode[1]) pass_in  <= burst_pass;
          else             pass_out <= burst_pass;
        end

        // a failed inside probe means that the eye has moved, so the window and the strobe move PROBE_CODES
        // away from that edge at once; a passing outside probe widens the window by one code only
        OP_EDGE_UPDATE: begin
          logic signed [9:0] inward, outward;
          inward  = arg_mode[0] ? -probe_offset : probe_offset;
          outward = arg_mode[0] ? 10'sd1 : -10'sd1;
          if (!arg_mode[0]) jumped <= !pass_in;
          else if (!pass_in) jumped <= 1'b1;
          if (!pass_in || pass_out) dirty <= 1'b1;
          if (!pass_in) begin
            centre     <= clamp_code($signed({4'd0, centre}) + inward);
            left_code  <= clamp_code($signed({4'd0, left_code}) + inward);
            right_code <= clamp_code($signed({4'd0, right_code}) + inward);
          end else if (pass_out) begin
            if (arg_mode[0]) right_code <= clamp_code($signed({4'd0, right_code}) + outward);
            else             left_code  <= clamp_code($signed({4'd0, left_code}) + outward);
          end
        end

        OP_VREF_UPDATE: begin
          logic signed [9:0] low, high, next, middle;
          low  = wide(vref_low);
          high = wide(vref_high);
          next = wide(vref);
          if (!pass_in) begin
            low  = arg_mode[0] ? low - probe_offset : low + probe_offset;
            high = arg_mode[0] ? high - probe_offset : high + probe_offset;
            next = arg_mode[0] ? next - probe_offset : next + probe_offset;
          end else if (pass_out) begin
            if (arg_mode[0]) high = high + 10'sd1;
            else             low  = low - 10'sd1;
          end
          middle = (low + high) >>> 1;
          if (pass_in) begin
            if (middle > next)      next = next + 10'sd1;
            else if (middle < next) next = next - 10'sd1;
          end
          vref_low   <= clamp_vref(low, 6'd0);
          vref_high  <= clamp_vref(high, 6'd0);
          vref       <= clamp_vref(next, h1);
          dac_level  <= clamp_vref(next, h1);
          dac_spread <= h1;
        end

        // window switch: the strobe goes to the window one UI away and the slip takes up the bit
        OP_SWITCH_APPLY: begin
          if (switch_way != 2'd0) begin
            logic signed [18:0] shift;
            shift = (switch_way == 2'd1) ? ui_units : -ui_units;
            target     <= centre;
            slip       <= (switch_way == 2'd1) ? slip - 6'd1 : slip + 6'd1;
            left_edge  <= left_edge + shift;
            right_edge <= right_edge + shift;
            left_wrap  <= (switch_way == 2'd1) ? left_wrap + 3'sd1 : left_wrap - 3'sd1;
            right_wrap <= (switch_way == 2'd1) ? right_wrap + 3'sd1 : right_wrap - 3'sd1;
            switch_way <= 2'd0;
            dirty      <= 1'b1;
          end
        end

        // idle gap: sampler arg_mode stepped toward its flip
        OP_GAP_BEGIN: gap_done <= 1'b0;

        OP_GAP_FIRST: begin
          logic [6:0] count;
          count       = arg_mode[1] ? count_o : count_e;
          gap_up      <= count > 7'd32;
          cal_prev[0] <= count;
        end

        OP_GAP_STEP: begin
          if (!gap_done) begin
            if (gap_up && trim_value[arg_mode] != 6'sd31)
              trim_value[arg_mode] <= trim_value[arg_mode] + 6'sd1;
            else if (!gap_up && trim_value[arg_mode] != -6'sd31)
              trim_value[arg_mode] <= trim_value[arg_mode] - 6'sd1;
            else
              gap_done <= 1'b1;
          end
        end

        OP_GAP_EVAL: begin
          logic [6:0] count;
          count = arg_mode[1] ? count_o : count_e;
          if (!gap_done) begin
            if ((count > 7'd32) != gap_up) begin
              // crossed the flip: keep whichever code lies nearer to it
              gap_done <= 1'b1;
              if (distance32(cal_prev[0]) < distance32(count))
                trim_value[arg_mode] <= gap_up ? trim_value[arg_mode] - 6'sd1 : trim_value[arg_mode] + 6'sd1;
            end else begin
              cal_prev[0] <= count;
            end
          end
        end

        OP_RESTORE: begin
          target     <= centre;
          dac_level  <= vref;
          dac_spread <= h1;
        end

        // results of the shared window search and tracking arithmetic
        OP_SEL_WINDOW: if (selected) begin
          win_found <= 1'b1;
          if (arg_flag) begin
            best_valid <= 1'b1;
            best_h1    <= arg_h1;
            left_edge  <= arg_left;
            right_edge <= arg_right;
            left_code  <= arg_left_code;
            right_code <= arg_right_code;
            left_wrap  <= arg_left_wrap;
            right_wrap <= arg_right_wrap;
            centre     <= arg_code;
          end
        end

        OP_SEL_EDGE: if (selected) begin
          left_edge  <= arg_left;
          right_edge <= arg_right;
          left_code  <= arg_left_code;
          right_code <= arg_right_code;
          left_wrap  <= arg_left_wrap;
          right_wrap <= arg_right_wrap;
        end

        // a bit stays dirty while its strobe is still stepping toward the centre
        OP_SEL_START: if (selected) begin
          if (arg_mode[0]) start_right <= arg_code;
          else             start_left  <= arg_code;
        end

        OP_SEL_CENTRE: if (selected) begin
          centre     <= arg_code;
          switch_way <= arg_switch;
          if (arg_flag) begin
            target <= arg_code;
            dirty  <= arg_code != centre;
          end
        end

        default: ;
      endcase
    end
  end

  // ref_dac taps, registered so that a tap never glitches
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hi <= RESET_VREF + RESET_H1;
      lo <= RESET_VREF - RESET_H1;
    end else begin
      logic [7:0] sum;
      sum = {1'b0, dac_level} + {2'd0, dac_spread};
      hi <= (sum > 8'd127) ? 7'd127 : sum[6:0];
      lo <= ({1'b0, dac_level} < {2'd0, dac_spread}) ? 7'd0 : dac_level - {1'b0, dac_spread};
    end
  end

  // sign and magnitude, bit 5 raises the threshold
  always_comb
    for (int s = 0; s < 4; s++)
      trim[s*6 +: 6] = (trim_value[s] < 0) ? {1'b0, 5'(-trim_value[s])} : {1'b1, trim_value[s][4:0]};

  // per-bit registers
  always_comb begin
    value = '0;
    case (field)
      BIT_DELAY_CODE:  value = {26'd0, delay_code};
      BIT_HI_CODE:     value = {25'd0, hi};
      BIT_LO_CODE:     value = {25'd0, lo};
      BIT_TRIM, 4'd4, 4'd5, 4'd6:
                       value = 32'($signed(trim_value[2'(field - BIT_TRIM)]));
      BIT_CAL_FAIL:    value = {28'd0, cal_fail};
      BIT_LEFT_EDGE:   value = 32'(left_edge);
      BIT_RIGHT_EDGE:  value = 32'(right_edge);
      BIT_VREF_LOW:    value = {25'd0, vref_low};
      BIT_VREF_HIGH:   value = {25'd0, vref_high};
      BIT_SLIP:        value = {26'd0, slip};
      BIT_STEP_STATUS: value = {27'd0, cal_failure, flags};
      default:         value = '0;
    endcase
  end

endmodule
