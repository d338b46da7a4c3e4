// Steps training through offset calibration, alignment, adaptation and path offset, with a time-out on each step.
module sequencer (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              restart,
    input  logic              train_enable,
    input  logic [79:0]       timeouts,          // words: offset, align, adapt, path, 20 bits each
    input  logic              offset_done,
    input  logic [2:0]        offset_end,        // error, odd, even
    input  logic signed [5:0] offset_even,
    input  logic signed [5:0] offset_odd,
    input  logic signed [5:0] offset_error,
    input  logic              align_found,
    input  logic              converged,
    input  logic              path_done,
    input  logic              path_saturated,
    input  logic signed [5:0] path_even,
    input  logic signed [5:0] path_odd,
    input  logic signed [5:0] path_zero,
    output logic [2:0]        state,
    output logic              offset_start,
    output logic              align_start,
    output logic              adapt_load,        // first adaptation, codes from their registers
    output logic              readapt_load,      // second adaptation, threshold from the path step
    output logic              adapting,
    output logic              path_start,
    output logic signed [5:0] trim_even,         // calibrated trims and error-slicer zero
    output logic signed [5:0] trim_odd,
    output logic signed [5:0] error_zero,
    output logic [7:0]        flags,             // saturated, time-outs path adapt align offset, end stops error odd even
    output logic              done,
    output logic [23:0]       words
);

  localparam logic [2:0] IDLE = 3'd0, OFFSET = 3'd1, ALIGN = 3'd2, ADAPT = 3'd3,
                         PATH = 3'd4, READAPT = 3'd5, TRACK = 3'd6, STOPPED = 3'd7;

  logic        entering;                         // first word of a state
  logic [19:0] words_left;                       // of the step's time-out
  logic [19:0] limit;
  logic        timed_out;
  logic [2:0]  next_state;

  // STEP TIME-OUT
  // Each step counts its time-out down from the limit taken as it starts, so the word-by-word check
  // is a test for zero.
  always_comb begin
    case (next_state)
      OFFSET:          limit = timeouts[19:0];
      ALIGN:           limit = timeouts[39:20];
      ADAPT, READAPT:  limit = timeouts[59:40];
      PATH:            limit = timeouts[79:60];
      default:         limit = '1;
    endcase
  end

  assign timed_out = (state == OFFSET || state == ALIGN || state == ADAPT || state == PATH || state == READAPT)
                     && !entering && words_left == '0;

  // NEXT STATE
  always_comb begin
    next_state = state;
    if (!entering) begin
      case (state)
        OFFSET:  if (|offset_end) next_state = STOPPED; else if (offset_done) next_state = ALIGN;
        ALIGN:   if (align_found) next_state = ADAPT;
        ADAPT:   if (converged) next_state = PATH;
        PATH:    if (path_done) next_state = READAPT;
        READAPT: if (converged) next_state = TRACK;
        default: ;
      endcase
      if (timed_out) next_state = STOPPED;
    end
  end

  assign offset_start = entering && state == OFFSET;
  assign align_start  = entering && state == ALIGN;
  assign adapt_load   = entering && state == ADAPT;
  assign readapt_load = entering && state == READAPT;
  assign path_start   = entering && state == PATH;
  assign adapting     = !entering && (state == ADAPT || state == READAPT || state == TRACK);
  assign done         = state == TRACK;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      entering   <= 1'b0;
      words_left <= '0;
      trim_even  <= '0;
      trim_odd   <= '0;
      error_zero <= '0;
      flags      <= '0;
      words      <= '0;
    end else if (restart || state == IDLE) begin
      state      <= train_enable ? OFFSET : IDLE;
      entering   <= train_enable;
      words_left <= timeouts[19:0];
      flags      <= '0;
      words      <= '0;
    end else begin
      entering   <= next_state != state;
      words_left <= next_state != state ? limit : words_left == '0 ? '0 : words_left - 20'd1;
      state      <= next_state;
      if (state != TRACK && state != STOPPED && words != '1) words <= words + 24'd1;

      // RESULTS OF EACH STEP
      if (state == OFFSET && next_state == ALIGN) begin
        trim_even  <= offset_even;
        trim_odd   <= offset_odd;
        error_zero <= offset_error;
      end
      if (state == PATH && next_state == READAPT) begin
        trim_even  <= path_even;
        trim_odd   <= path_odd;
        error_zero <= path_zero;
        flags[7]   <= path_saturated;
      end

      // STOPS
      if (state == OFFSET) flags[2:0] <= offset_end;
      if (timed_out) begin
        case (state)
          OFFSET:         flags[3] <= 1'b1;
          ALIGN:          flags[4] <= 1'b1;
          ADAPT, READAPT: flags[5] <= 1'b1;
          default:        flags[6] <= 1'b1;
        endcase
      end
    end
  end

endmodule
