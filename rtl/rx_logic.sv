// Receive slice logic: training, PRBS checking and registers on the 156.25 MHz word clock.
module rx_logic (
    input  logic        clk,                // word clock
    input  logic        rst_n,

    // WORD FROM THE DESERIALIZER
    input  logic [63:0] data,               // data[0] received first
    input  logic [7:0]  err,                // err[j] pairs with data[8j + p0]

    // REGISTER BUS
    input  logic [7:0]  bus_address,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [31:0] bus_write_data,
    output logic [31:0] bus_read_data,

    // SLICE CONTROLS
    output logic [35:0] tap_code,           // magnitude per tap from tap 0, 6 bits for tap 4 and 5 for the others
    output logic [6:0]  tap_sign,           // set for a negative weight
    output logic [6:0]  tap_park,
    output logic        full,               // delay cells 3 to 6 on
    output logic [5:0]  trim_even,          // two's complement
    output logic [5:0]  trim_odd,
    output logic [5:0]  trim_error,         // also the error slicer's threshold

    // TRAINING STATE
    output logic        converged,          // training has converged and goes on tracking
    output logic        stopped,            // a time-out or an end stop has stopped training

    // PATTERN
    output logic [63:0] prbs_pattern        // pattern[0] sent first
);

  localparam logic [2:0] OFFSET = 3'd1, ALIGN = 3'd2, ADAPT = 3'd3, PATH = 3'd4;

  // WORD REGISTERS
  // Training works on the previous word, so the next word's first bit is at hand.
  logic [63:0] word;
  logic [7:0]  word_err;
  logic [1:0]  earlier;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word     <= '0;
      word_err <= '0;
      earlier   <= '0;
    end else begin
      word     <= data;
      word_err <= err;
      earlier   <= word[63:62];
    end
  end

  // REGISTERS
  logic        short_reach, train_enable, restart;
  logic        prbs31, check_enable, generate_enable, prbs_clear;
  logic [48:0] tap_setting;
  logic [6:0]  tap_override;
  logic [17:0] trim_setting;
  logic [2:0]  trim_override;
  logic [79:0] timeouts;
  logic [48:0] tap_live;
  logic [17:0] trim_live;
  logic [31:0] status;
  logic        prbs_locked;
  logic [47:0] prbs_bits, prbs_errors;

  // SEQUENCER
  logic [2:0]        state;
  logic              offset_start, align_start, adapt_load, readapt_load, adapting, path_start;
  logic signed [5:0] cal_even, cal_odd, error_zero;
  logic [7:0]        flags;
  logic              done;
  logic [23:0]       words;

  // STEPS
  logic signed [5:0] offset_even, offset_odd, offset_error;
  logic              offset_done;
  logic [2:0]        offset_end;
  logic [2:0]        p0;
  logic              align_found;
  logic [48:0]       lms_taps;
  logic signed [6:0] threshold, path_threshold, path_threshold_out;
  logic signed [6:0] threshold_low, threshold_high;
  logic              settled;
  logic              path_done, path_saturated;
  logic signed [5:0] path_even, path_odd, path_zero;

  // The threshold's range is registered, as error_zero changes only between training steps.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold_low  <= -7'sd32;
      threshold_high <= 7'sd31;
    end else begin
      threshold_low  <= -7'sd32 - 7'(error_zero);
      threshold_high <= 7'sd31 - 7'(error_zero);
    end
  end

  rx_regs regs (
      .clk, .rst_n, .bus_address, .bus_write, .bus_read, .bus_write_data, .bus_read_data,
      .short_reach, .train_enable, .restart, .prbs31, .check_enable, .generate_enable, .prbs_clear,
      .tap_setting, .tap_override, .trim_setting, .trim_override, .timeouts,
      .tap_live, .tap_parked(tap_park), .trim_live, .threshold, .error_zero, .status,
      .train_words(words), .prbs_locked, .prbs_bits, .prbs_errors);

  sequencer control (
      .clk, .rst_n, .restart, .train_enable, .timeouts,
      .offset_done, .offset_end, .offset_even, .offset_odd, .offset_error,
      .align_found, .converged(settled), .path_done, .path_saturated, .path_even, .path_odd, .path_zero,
      .state, .offset_start, .align_start, .adapt_load, .readapt_load, .adapting, .path_start,
      .trim_even(cal_even), .trim_odd(cal_odd), .error_zero, .flags, .done, .words);

  offset_cal offsets (
      .clk, .rst_n, .start(offset_start), .data(word), .err(word_err),
      .trim_even(offset_even), .trim_odd(offset_odd), .trim_error(offset_error),
      .done(offset_done), .at_end(offset_end));

  error_align align (
      .clk, .rst_n, .start(align_start), .data(word), .err(word_err), .p0, .found(align_found));

  // The second adaptation keeps the taps and takes the threshold that the path step left.
  lms adaptation (
      .clk, .rst_n, .load(adapt_load || readapt_load), .threshold_first(adapt_load), .enable(adapting), .taps_enable(!short_reach),
      .p0, .earlier, .data(word), .later(data[0]), .err(word_err),
      .start_taps(readapt_load ? lms_taps : tap_setting),
      .start_threshold(readapt_load ? path_threshold_out : 7'sd0),
      .threshold_low, .threshold_high, .taps(lms_taps), .threshold);

  convergence settling (
      .clk, .rst_n, .clear(adapt_load || readapt_load),
      .codes({threshold, lms_taps}),
      .converged(settled));

  path_offset path (
      .clk, .rst_n, .start(path_start), .p0, .data(word), .err(word_err),
      .threshold_low, .threshold_high,
      .trim_even_in(cal_even), .trim_odd_in(cal_odd), .error_zero_in(error_zero),
      .threshold(path_threshold), .done(path_done),
      .trim_even_out(path_even), .trim_odd_out(path_odd), .error_zero_out(path_zero),
      .threshold_out(path_threshold_out), .saturated(path_saturated));

  prbs pattern_check (
      .clk, .rst_n, .prbs31, .generate_enable, .check_enable, .clear(prbs_clear), .data,
      .pattern(prbs_pattern), .locked(prbs_locked), .bit_count(prbs_bits), .error_count(prbs_errors));

  // LIVE CODES
  logic              trained;                // the codes come from training
  logic              adapted;                // the LMS holds codes of this training
  logic signed [7:0] error_code;
  logic signed [5:0] error_trim;

  assign trained = train_enable && state != 3'd0;

  always_comb begin
    case (state)
      OFFSET:  error_code = 8'(offset_error);
      ALIGN:   error_code = 8'(error_zero);
      PATH:    error_code = 8'(error_zero) + 8'(path_threshold);
      default: error_code = 8'(error_zero) + 8'(threshold);
    endcase
    if (error_code > 8'sd31) error_trim = 6'sd31;
    else if (error_code < -8'sd32) error_trim = -6'sd32;
    else error_trim = 6'(error_code);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) adapted <= 1'b0;
    else if (restart || state == 3'd0) adapted <= 1'b0;
    else if (adapt_load) adapted <= 1'b1;
  end

  always_comb begin
    for (int k = 0; k < 7; k++) begin
      if (tap_override[k] || !trained || !adapted) tap_live[7 * k +: 7] = tap_setting[7 * k +: 7];
      else tap_live[7 * k +: 7] = lms_taps[7 * k +: 7];
    end
    trim_live[5:0]   = trim_override[0] || !trained ? trim_setting[5:0]   : state == OFFSET ? offset_even : cal_even;
    trim_live[11:6]  = trim_override[1] || !trained ? trim_setting[11:6]  : state == OFFSET ? offset_odd  : cal_odd;
    trim_live[17:12] = trim_override[2] || !trained ? trim_setting[17:12] : error_trim;
  end

  // STATUS
  assign status = {9'd0, p0, 1'b0, state, 5'd0, prbs_locked, flags, state != 3'd0 && state < 3'd6, done};

  // SLICE OUTPUTS
  // The pins are registered so that the DACs see one change per word.
  logic [35:0] magnitude;
  logic [6:0]  negative;

  always_comb begin
    logic signed [6:0] code;
    logic [5:0]        size;
    magnitude = '0;
    for (int k = 0; k < 7; k++) begin
      code        = tap_live[7 * k +: 7];
      negative[k] = code < 0;
      size        = code == -7'sd64 ? 6'd63 : 6'(code < 0 ? -code : code);
      if (k < 4) magnitude[5 * k +: 5] = size > 6'd31 ? 5'd31 : size[4:0];
      else if (k == 4) magnitude[25:20] = size;
      else magnitude[5 * k + 1 +: 5] = size > 6'd31 ? 5'd31 : size[4:0];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_code   <= '0;
      tap_sign   <= '0;
      tap_park   <= '1;
      full       <= 1'b1;
      trim_even  <= '0;
      trim_odd   <= '0;
      trim_error <= '0;
      converged  <= 1'b0;
      stopped    <= 1'b0;
    end else begin
      tap_code   <= magnitude;
      tap_sign   <= negative;
      for (int k = 0; k < 7; k++) tap_park[k] <= (trained && state == OFFSET) || (short_reach && k != 2);
      full       <= !short_reach;
      trim_even  <= trim_live[5:0];
      trim_odd   <= trim_live[11:6];
      trim_error <= trim_live[17:12];
      converged  <= done;
      stopped    <= state == 3'd7;
    end
  end

endmodule
