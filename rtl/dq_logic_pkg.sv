package dq_logic_pkg;

  localparam int BITS = 16;

  // align word: 32 distinct rotations, 17 ones, rotations differ in at least 8 bits
  localparam logic [31:0] ALIGN_WORD = 32'hB1E4_2D97;

  // word_clk cycles from a change of dram_pattern to the first word of the new pattern
  localparam int DRAM_LATENCY_WORDS = 2;

  // dram_pattern values
  localparam logic [1:0] PATTERN_USER  = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7 = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN = 2'd2;
  localparam logic [1:0] PATTERN_IDLE  = 2'd3;

  // training steps as read in STATUS[3:0]
  localparam logic [3:0] STEP_IDLE        = 4'd0;
  localparam logic [3:0] STEP_PRELOAD     = 4'd1;
  localparam logic [3:0] STEP_CALIBRATE   = 4'd2;
  localparam logic [3:0] STEP_DELAY_SCAN  = 4'd3;
  localparam logic [3:0] STEP_VREF_SCAN   = 4'd4;
  localparam logic [3:0] STEP_H1_SCAN     = 4'd5;
  localparam logic [3:0] STEP_RECALIBRATE = 4'd6;
  localparam logic [3:0] STEP_RECENTRE    = 4'd7;
  localparam logic [3:0] STEP_ALIGN       = 4'd8;
  localparam logic [3:0] STEP_TRACK       = 4'd9;

  // register word addresses
  localparam logic [11:0] ADDR_CTRL           = 12'h000;
  localparam logic [11:0] ADDR_STATUS         = 12'h001;
  localparam logic [11:0] ADDR_ERROR          = 12'h002;
  localparam logic [11:0] ADDR_H1             = 12'h003;
  localparam logic [11:0] ADDR_VREF           = 12'h004;
  localparam logic [11:0] ADDR_BURST_WORDS    = 12'h006;
  localparam logic [11:0] ADDR_SETTLE_WORDS   = 12'h007;
  localparam logic [11:0] ADDR_TRACK_INTERVAL = 12'h008;
  localparam logic [11:0] ADDR_PROBE_CODES    = 12'h009;
  localparam logic [11:0] ADDR_MARGIN         = 12'h00A;
  localparam logic [11:0] ADDR_SCAN_RAISE     = 12'h00B;
  localparam logic [11:0] ADDR_TIMEOUT        = 12'h010;
  localparam logic [11:0] ADDR_PER_BIT        = 12'h100;

  // per-bit register offsets (address 0x100 + 16*bit + offset)
  localparam logic [3:0] BIT_DELAY_CODE  = 4'd0;
  localparam logic [3:0] BIT_HI_CODE     = 4'd1;
  localparam logic [3:0] BIT_LO_CODE     = 4'd2;
  localparam logic [3:0] BIT_TRIM        = 4'd3;
  localparam logic [3:0] BIT_CAL_FAIL    = 4'd7;
  localparam logic [3:0] BIT_LEFT_EDGE   = 4'd8;
  localparam logic [3:0] BIT_RIGHT_EDGE  = 4'd9;
  localparam logic [3:0] BIT_VREF_LOW    = 4'd10;
  localparam logic [3:0] BIT_VREF_HIGH   = 4'd11;
  localparam logic [3:0] BIT_SLIP        = 4'd12;
  localparam logic [3:0] BIT_STEP_STATUS = 4'd13;
  localparam logic [3:0] BIT_CODES_PER_UI = 4'd14;

  // per-bit step status flags
  localparam int BIT_STATUS_TRAINED   = 0;
  localparam int BIT_STATUS_NO_WINDOW = 1;
  localparam int BIT_STATUS_NO_VREF   = 2;
  localparam int BIT_STATUS_NO_ALIGN  = 3;
  localparam int BIT_STATUS_CAL_FAIL  = 4;
  localparam int BIT_STATUS_NO_MARGIN = 5;
  localparam int BIT_STATUS_VREF_BOUND = 6;
  localparam int BIT_STATUS_RAISED    = 7;
  localparam int BIT_STATUS_NO_UI     = 8;

  // sampler order
  localparam logic [1:0] SAMPLER_E_HI = 2'd0;
  localparam logic [1:0] SAMPLER_E_LO = 2'd1;
  localparam logic [1:0] SAMPLER_O_HI = 2'd2;
  localparam logic [1:0] SAMPLER_O_LO = 2'd3;

  // dfe_force values
  localparam logic [1:0] FORCE_NONE = 2'd0;
  localparam logic [1:0] FORCE_HI   = 2'd1;
  localparam logic [1:0] FORCE_LO   = 2'd2;

  // reset values
  localparam logic [6:0]  RESET_H1             = 7'd16;
  localparam logic [6:0]  RESET_VREF           = 7'd68;
  localparam logic [10:0] RESET_BURST_WORDS    = 11'd16;
  localparam logic [5:0]  RESET_SETTLE_WORDS   = 6'd40;
  localparam logic [15:0] RESET_TRACK_INTERVAL = 16'd8192;
  localparam logic [3:0]  RESET_PROBE_CODES    = 4'd3;
  localparam logic [7:0]  RESET_MARGIN         = 8'd26;
  localparam logic [4:0]  RESET_SCAN_RAISE     = 5'd24;

  // time-out exponents of steps 1..9: a step times out after 2^N word clocks; the track step's bounds
  // each probe burst, window switch or idle gap
  function automatic logic [4:0] reset_timeout(input int step);
    case (step)
      1:       return 5'd6;
      2:       return 5'd13;
      3:       return 5'd14;
      4:       return 5'd14;
      5:       return 5'd16;
      6:       return 5'd13;
      7:       return 5'd14;
      8:       return 5'd12;
      default: return 5'd12;
    endcase
  endfunction

  // the words between a code output and the first delivered word sampled with it, waited on top of
  // SETTLE_WORDS: the byte path, the 8:32 stage, the fifo and the read register
  localparam int PIPE_WORDS = 5;

  // h1 scan candidates: preload + H1_STEP * (-H1_SPAN .. H1_SPAN)
  localparam int H1_STEP = 4;
  localparam int H1_SPAN = 1;

  // trim steps allowed to one sampler in an idle gap
  localparam int GAP_TRIM_STEPS = 4;

  // words of one calibration measurement: four even and four odd bits a word give 64 decisions a sampler
  localparam int CAL_WORDS = 16;

  // a passing run shorter than this is taken as noise, and two like edges closer than MIN_CODES_PER_UI
  // are not one UI apart
  localparam int MIN_RUN_CODES = 4;
  localparam int MIN_CODES_PER_UI = 12;

  // slip after reset and at the start of align; the delivered word lags the byte stream by 68 - slip bits
  localparam logic [6:0] SLIP_START = 7'd32;
  localparam int SLIP_DELAY = 68;

  // PRBS7, x^7 + x^6 + 1: bit n = bit n-6 xor bit n-7
  function automatic logic [6:0] prbs7_next(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // 32 bits of PRBS7, earliest in bit 0, from a state whose bit 0 is the latest bit sent
  function automatic logic [31:0] prbs7_word(input logic [6:0] state);
    logic [6:0] s;
    logic [31:0] word;
    s = state;
    for (int j = 0; j < 32; j++) begin
      s = prbs7_next(s);
      word[j] = s[0];
    end
    return word;
  endfunction

endpackage
