// Sign-sign LMS with accumulators and leakage for the side taps and the error threshold.
module lms (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,              // take the start codes
    input  logic              threshold_first,   // with load: taps wait for the threshold to pass the +1 level
    input  logic              enable,            // adapt on this word
    input  logic              taps_enable,       // side taps adapt too (full mode)
    input  logic [2:0]        p0,
    input  logic [1:0]        earlier,            // last two bits of the previous word, earlier[1] latest
    input  logic [63:0]       data,
    input  logic              later,             // first bit of the next word
    input  logic [7:0]        err,
    input  logic [48:0]       start_taps,        // 7-bit signed code per tap, tap 0 lowest
    input  logic signed [6:0] start_threshold,
    input  logic signed [6:0] threshold_low,
    input  logic signed [6:0] threshold_high,
    output logic [48:0]       taps,              // tap 4 within -63 .. 63, the others within -31 .. 31
    output logic signed [6:0] threshold
);

  localparam int MAIN = 2;
  localparam int WIDE = 4;                       // the 1 UI postcursor, with a sixth magnitude bit
  localparam int STEP = 64;                      // accumulator count for one code step

  logic [66:0] bits;                             // bits[n + 2] is data bit n, n = -2 .. 64
  logic [34:0] word_tap_inc;                     // 5-bit signed per-word increment per tap
  logic signed [4:0] word_threshold_inc;
  logic [34:0] tap_inc;                          // the same, registered
  logic signed [4:0] threshold_inc;
  logic inc_valid;                               // the registered increments belong to this adaptation
  logic [55:0] tap_acc;                          // 8-bit signed accumulator per tap
  logic signed [7:0] threshold_acc;
  logic [7:0] leak_count;
  logic leak;
  logic taps_waiting;
  logic threshold_fell;

  assign bits = {later, data, earlier};
  assign leak = leak_count == 8'd255;

  // SAMPLE NEIGHBOURHOODS
  // window[4j + i] is data bit 8j + p0 + i - 2, so the decisions from two bits before the
  // sample to one after it are picked once for every tap.
  // They are registered with the error bits, so the select by p0 and the increments take a word each.
  logic [31:0] window;
  logic [7:0]  window_err;
  logic        window_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window       <= '0;
      window_err   <= '0;
      window_valid <= 1'b0;
    end else begin
      for (int j = 0; j < 8; j++) window[4 * j +: 4] <= bits[8 * j + p0 +: 4];
      window_err   <= err;
      window_valid <= enable && !load;
    end
  end

  // PER-WORD INCREMENTS
  // Only samples whose own decision is +1 count, as the error slicer sits at the +1 level.
  // Tap k sits (k - 2) / 2 UI from the main tap; an odd tap takes the sign of the sum of
  // the decisions on either side of its offset, which is zero when they differ.
  always_comb begin
    logic signed [4:0] sum;
    int near, far;
    word_tap_inc       = '0;
    word_threshold_inc = '0;
    for (int k = 0; k < 7; k++) begin
      near = 2 - ((k - MAIN) >>> 1);
      far  = 2 - ((k - MAIN + 1) >>> 1);
      sum  = '0;
      for (int j = 0; j < 8; j++) begin
        if (window[4 * j + 2] && window[4 * j + near] == window[4 * j + far])
          sum = (window_err[j] ^ window[4 * j + near]) ? sum + 5'sd1 : sum - 5'sd1;
      end
      word_tap_inc[5 * k +: 5] = sum;
    end
    for (int j = 0; j < 8; j++)
      if (window[4 * j + 2]) word_threshold_inc = window_err[j] ? word_threshold_inc + 5'sd1 : word_threshold_inc - 5'sd1;
  end

  // INCREMENT REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_inc       <= '0;
      threshold_inc <= '0;
      inc_valid     <= 1'b0;
    end else begin
      tap_inc       <= word_tap_inc;
      threshold_inc <= word_threshold_inc;
      inc_valid     <= window_valid && enable && !load;
    end
  end

  // TAP CODES
  logic [48:0] next_taps;
  logic [55:0] next_tap_acc;
  logic        adapt;

  assign adapt = enable && inc_valid;

  always_comb begin
    logic signed [7:0] acc;
    logic signed [7:0] code, limit;
    next_taps    = taps;
    next_tap_acc = tap_acc;
    for (int k = 0; k < 7; k++) begin
      if (k != MAIN) begin
        limit = k == WIDE ? 8'sd63 : 8'sd31;
        acc   = $signed(tap_acc[8 * k +: 8]) + $signed(tap_inc[5 * k +: 5]);
        code  = 8'($signed(taps[7 * k +: 7]));
        if (acc >= STEP) begin
          code = code + 8'sd1;
          acc  = '0;
        end else if (acc <= -STEP) begin
          code = code - 8'sd1;
          acc  = '0;
        end
        if (leak && code > 0) code = code - 8'sd1;
        else if (leak && code < 0) code = code + 8'sd1;
        if (code > limit) code = limit;
        if (code < -limit) code = -limit;
        next_tap_acc[8 * k +: 8] = acc;
        next_taps[7 * k +: 7]    = code[6:0];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taps       <= '0;
      tap_acc    <= '0;
      leak_count <= '0;
    end else if (load) begin
      taps       <= start_taps;
      tap_acc    <= '0;
      leak_count <= '0;
    end else if (adapt && taps_enable && !taps_waiting) begin
      leak_count <= leak_count + 8'd1;
      taps       <= next_taps;
      tap_acc    <= next_tap_acc;
    end
  end

  // THRESHOLD
  // From a low start every error sample reads high, which would drive the taps next to the main
  // tap far negative before the threshold arrives, and leakage takes thousands of words to undo
  // that. The first adaptation therefore holds the taps until the threshold reaches the +1
  // samples, that is until a word in which they no longer all read high.
  logic signed [6:0] next_threshold;
  logic signed [7:0] next_threshold_acc;

  assign threshold_fell = adapt && threshold_inc <= 5'sd0;

  always_comb begin
    logic signed [7:0] code;
    next_threshold_acc = threshold_acc + 8'(threshold_inc);
    code               = 8'(threshold);
    if (next_threshold_acc >= STEP) begin
      code               = code + 8'sd1;
      next_threshold_acc = '0;
    end else if (next_threshold_acc <= -STEP) begin
      code               = code - 8'sd1;
      next_threshold_acc = '0;
    end
    if (code > 8'(threshold_high)) code = 8'(threshold_high);
    if (code < 8'(threshold_low)) code = 8'(threshold_low);
    next_threshold = code[6:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold     <= '0;
      threshold_acc <= '0;
      taps_waiting  <= 1'b0;
    end else if (load) begin
      threshold     <= start_threshold;
      threshold_acc <= '0;
      taps_waiting  <= threshold_first;
    end else if (adapt) begin
      if (threshold_fell) taps_waiting <= 1'b0;
      threshold     <= next_threshold;
      threshold_acc <= next_threshold_acc;
    end
  end

endmodule
