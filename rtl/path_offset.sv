// Measures the offset of the delay line and array from the error slicer's +1 and -1 medians and moves it into the trims.
module path_offset #(
    parameter int ERROR_STEP_UV = 5000,      // error slicer's threshold step
    parameter int DATA_STEP_UV  = 1500,      // data slicers' trim step
    parameter int STEP          = 16,        // error signs for one search step
    parameter int QUIET         = 128        // words without a step that end a search
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [2:0]        p0,
    input  logic [63:0]       data,
    input  logic [7:0]        err,
    input  logic signed [6:0] threshold_low,
    input  logic signed [6:0] threshold_high,
    input  logic signed [5:0] trim_even_in,
    input  logic signed [5:0] trim_odd_in,
    input  logic signed [5:0] error_zero_in,
    output logic signed [6:0] threshold,        // search code while measuring
    output logic              done,
    output logic signed [5:0] trim_even_out,
    output logic signed [5:0] trim_odd_out,
    output logic signed [5:0] error_zero_out,
    output logic signed [6:0] threshold_out,     // half the distance of the medians
    output logic              saturated
);

  function automatic int gcd(input int a, input int b);
    int r;
    while (b != 0) begin
      r = a % b;
      a = b;
      b = r;
    end
    return a;
  endfunction

  localparam int COMMON = gcd(ERROR_STEP_UV, 2 * DATA_STEP_UV);
  localparam int RATIO_NUM = ERROR_STEP_UV / COMMON;      // data trim steps per median sum step
  localparam int RATIO_DEN = 2 * DATA_STEP_UV / COMMON;
  localparam int DIVISOR = 2 * RATIO_DEN;
  localparam int REMAINDER = $clog2(DIVISOR) + 1;

  localparam logic [2:0] IDLE = 3'd0, PLUS = 3'd1, MINUS = 3'd2, SCALE = 3'd3, DIVIDE = 3'd4, APPLY = 3'd5,
                         FINISHED = 3'd6;

  logic [2:0]        phase;
  logic              polarity;
  logic signed [7:0] acc;
  logic signed [4:0] word_inc, inc;
  logic              inc_valid, inc_polarity;
  logic              step_up, step_down;
  logic              search_start;
  logic signed [6:0] search_start_code;
  logic              search_done, search_end;
  logic signed [7:0] search_sum;
  logic signed [6:0] plus_median;
  logic signed [7:0] plus_sum;
  logic              plus_end;

  assign polarity = phase == PLUS;

  // SIGN OF THE ERROR ON ONE POLARITY
  // The error slicer's samples are picked by p0 and registered, then counted and registered again
  // with the polarity that they were taken on, before the accumulator.
  logic [7:0] sampled, sampled_err;
  logic       sampled_valid;

  always_comb begin
    logic signed [1:0] votes[8];
    logic signed [2:0] pairs[4];
    logic signed [3:0] halves[2];
    for (int j = 0; j < 8; j++) votes[j] = sampled[j] != polarity ? 2'sd0 : sampled_err[j] ? 2'sd1 : -2'sd1;
    for (int i = 0; i < 4; i++) pairs[i] = 3'(votes[2 * i]) + 3'(votes[2 * i + 1]);
    for (int i = 0; i < 2; i++) halves[i] = 4'(pairs[2 * i]) + 4'(pairs[2 * i + 1]);
    word_inc = 5'(halves[0]) + 5'(halves[1]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sampled       <= '0;
      sampled_err   <= '0;
      sampled_valid <= 1'b0;
      inc           <= '0;
      inc_valid     <= 1'b0;
      inc_polarity  <= 1'b0;
    end else begin
      for (int j = 0; j < 8; j++) sampled[j] <= data[8 * j + p0];
      sampled_err   <= err;
      sampled_valid <= !search_start && (phase == PLUS || phase == MINUS);
      inc           <= word_inc;
      inc_valid     <= sampled_valid && !search_start && (phase == PLUS || phase == MINUS);
      inc_polarity  <= polarity;
    end
  end

  logic measuring;
  logic signed [7:0] next_acc;

  assign measuring = (phase == PLUS || phase == MINUS) && inc_valid && inc_polarity == polarity;
  assign next_acc  = acc + 8'(inc);
  assign step_up   = measuring && next_acc >= 8'(STEP);
  assign step_down = measuring && next_acc <= -8'(STEP);

  // MEDIAN SEARCH
  // Between two ISI levels the signs balance exactly and no step comes, so a search also ends
  // after QUIET words without a step. Both searches start at the error slicer's zero, so the +1
  // search stops at the lower edge of such a gap and the -1 search at the mirrored upper edge,
  // and their sum still gives the offset.
  logic [7:0] quiet_words;
  logic       quiet;
  logic       search_over;

  assign quiet             = quiet_words == 8'(QUIET - 1);
  assign search_over       = search_done || search_end || quiet;
  assign search_start      = start || (phase == PLUS && search_over);
  assign search_start_code = '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) quiet_words <= '0;
    else if (search_start || step_up || step_down) quiet_words <= '0;
    else if (measuring) quiet_words <= quiet_words + 8'd1;
  end

  reversal_search #(.WIDTH(7)) median_search (
      .clk, .rst_n, .start(search_start), .start_code(search_start_code),
      .low(threshold_low), .high(threshold_high), .step_up, .step_down,
      .code(threshold), .code_sum(search_sum), .done(search_done), .at_end(search_end));

  // CORRECTION
  // Each search gives the sum of its two reversal codes, twice its median, so the sum of both
  // is four times the offset in error-slicer steps and keeps the half steps that a rounded
  // median would lose. A search that ends on its end stop counts its end code twice.
  // After the -1 search the correction takes a word to scale the median sum (SCALE), one word a
  // quotient bit to divide it by DIVISOR (DIVIDE), and a word to add it to the trims (APPLY).
  logic signed [8:0]     median_sum;
  logic signed [7:0]     minus_sum;
  logic signed [6:0]     minus_median;
  logic                  minus_end;
  logic signed [6:0]     error_shift, error_shift_held;
  logic signed [9:0]     data_shift;
  logic [11:0]           magnitude;
  logic [13:0]           scaled, quotient;
  logic [REMAINDER-1:0]  remainder;
  logic [REMAINDER:0]    partial;
  logic [3:0]            bits_left;
  logic                  negative;
  logic                  clipped_even, clipped_odd, clipped_error;

  assign median_sum = 9'(plus_sum) + 9'(minus_sum);
  assign partial    = {remainder, quotient[13]};

  always_comb begin
    magnitude   = 12'(median_sum < 0 ? -median_sum : median_sum);
    scaled      = 14'(RATIO_NUM) * 14'(magnitude) + 14'(RATIO_DEN);
    error_shift = 7'((magnitude + 12'd2) >> 2);
    if (median_sum < 0) error_shift = -error_shift;
    data_shift = negative ? -10'(quotient) : 10'(quotient);
  end

  function automatic logic signed [6:0] clip(input logic signed [9:0] value);
    if (value > 10'sd31) return 7'sd31;
    if (value < -10'sd32) return -7'sd32;
    return 7'(value);
  endfunction

  logic signed [9:0] even_sum, odd_sum, zero_sum;
  assign even_sum = 10'(trim_even_in) + data_shift;
  assign odd_sum  = 10'(trim_odd_in) + data_shift;
  assign zero_sum = 10'(error_zero_in) + 10'(error_shift_held);
  assign clipped_even  = even_sum != 10'(clip(even_sum));
  assign clipped_odd   = odd_sum != 10'(clip(odd_sum));
  assign clipped_error = zero_sum != 10'(clip(zero_sum));

  // PHASES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= IDLE;
      acc              <= '0;
      plus_median      <= '0;
      plus_sum         <= '0;
      plus_end         <= 1'b0;
      minus_sum        <= '0;
      minus_median     <= '0;
      minus_end        <= 1'b0;
      error_shift_held <= '0;
      quotient         <= '0;
      remainder        <= '0;
      bits_left        <= '0;
      negative         <= 1'b0;
      done           <= 1'b0;
      trim_even_out  <= '0;
      trim_odd_out   <= '0;
      error_zero_out <= '0;
      threshold_out  <= '0;
      saturated      <= 1'b0;
    end else if (start) begin
      phase     <= PLUS;
      acc       <= '0;
      plus_end  <= 1'b0;
      done      <= 1'b0;
      saturated <= 1'b0;
    end else begin
      case (phase)
        PLUS, MINUS: begin
          if (measuring) acc <= (step_up || step_down) ? 8'sd0 : next_acc;
          if (search_over) begin
            acc <= '0;
            if (phase == PLUS) begin
              plus_median <= threshold;
              plus_sum    <= search_done ? search_sum : 8'(threshold) <<< 1;
              plus_end    <= search_end;
              phase       <= MINUS;
            end else begin
              minus_median <= threshold;
              minus_sum    <= search_done ? search_sum : 8'(threshold) <<< 1;
              minus_end    <= search_end;
              phase        <= SCALE;
            end
          end
        end
        SCALE: begin
          quotient         <= scaled;
          remainder        <= '0;
          bits_left        <= 4'd13;
          negative         <= median_sum < 0;
          error_shift_held <= error_shift;
          phase            <= DIVIDE;
        end
        DIVIDE: begin
          if (partial >= (REMAINDER + 1)'(DIVISOR)) begin
            remainder <= REMAINDER'(partial - (REMAINDER + 1)'(DIVISOR));
            quotient  <= {quotient[12:0], 1'b1};
          end else begin
            remainder <= REMAINDER'(partial);
            quotient  <= {quotient[12:0], 1'b0};
          end
          bits_left <= bits_left - 4'd1;
          if (bits_left == 4'd0) phase <= APPLY;
        end
        APPLY: begin
          trim_even_out  <= 6'(clip(even_sum));
          trim_odd_out   <= 6'(clip(odd_sum));
          error_zero_out <= 6'(clip(zero_sum));
          threshold_out  <= 7'((8'(plus_median) - 8'(minus_median)) >>> 1);
          saturated      <= clipped_even || clipped_odd || clipped_error || plus_end || minus_end;
          done           <= 1'b1;
          phase          <= FINISHED;
        end
        default: ;
      endcase
    end
  end

endmodule
