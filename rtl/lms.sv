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
    input  logic [41:0]       start_taps,        // 6-bit signed code per tap, tap 0 lowest
    input  logic signed [6:0] start_threshold,
    input  logic signed [6:0] threshold_low,
    input  logic signed [6:0] threshold_high,
    output logic [41:0]       taps,
    output logic signed [6:0] threshold
);

  localparam int MAIN = 2;
  localparam int STEP = 64;                      // accumulator count for one code step

  logic [66:0] bits;                             // bits[n + 2] is data bit n, n = -2 .. 64
  logic [34:0] tap_inc;                          // 5-bit signed per-word increment per tap
  logic signed [4:0] threshold_inc;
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
  logic [31:0] window;

  always_comb begin
    for (int j = 0; j < 8; j++) window[4 * j +: 4] = bits[8 * j + p0 +: 4];
  end

  // PER-WORD INCREMENTS
  // Only samples whose own decision is +1 count, as the error slicer sits at the +1 level.
  // Tap k sits (k - 2) / 2 UI from the main tap; an odd tap takes the sign of the sum of
  // the decisions on either side of its offset, which is zero when they differ.
  always_comb begin
    logic signed [4:0] sum;
    int near, far;
    tap_inc       = '0;
    threshold_inc = '0;
    for (int k = 0; k < 7; k++) begin
      near = 2 - ((k - MAIN) >>> 1);
      far  = 2 - ((k - MAIN + 1) >>> 1);
      sum  = '0;
      for (int j = 0; j < 8; j++) begin
        if (window[4 * j + 2] && window[4 * j + near] == window[4 * j + far])
          sum = (err[j] ^ window[4 * j + near]) ? sum + 5'sd1 : sum - 5'sd1;
      end
      tap_inc[5 * k +: 5] = sum;
    end
    for (int j = 0; j < 8; j++)
      if (window[4 * j + 2]) threshold_inc = err[j] ? threshold_inc + 5'sd1 : threshold_inc - 5'sd1;
  end

  // TAP CODES
  logic [41:0] next_taps;
  logic [55:0] next_tap_acc;

  always_comb begin
    logic signed [7:0] acc;
    logic signed [6:0] code;
    next_taps    = taps;
    next_tap_acc = tap_acc;
    for (int k = 0; k < 7; k++) begin
      if (k != MAIN) begin
        acc  = $signed(tap_acc[8 * k +: 8]) + $signed(tap_inc[5 * k +: 5]);
        code = 7'($signed(taps[6 * k +: 6]));
        if (acc >= STEP) begin
          code = code + 7'sd1;
          acc  = '0;
        end else if (acc <= -STEP) begin
          code = code - 7'sd1;
          acc  = '0;
        end
        if (leak && code > 0) code = code - 7'sd1;
        else if (leak && code < 0) code = code + 7'sd1;
        if (code > 7'sd31) code = 7'sd31;
        if (code < -7'sd31) code = -7'sd31;
        next_tap_acc[8 * k +: 8] = acc;
        next_taps[6 * k +: 6]    = code[5:0];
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
    end else if (enable && taps_enable && !taps_waiting) begin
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

  assign threshold_fell = enable && threshold_inc <= 5'sd0;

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
    end else if (enable) begin
      if (threshold_fell) taps_waiting <= 1'b0;
      threshold     <= next_threshold;
      threshold_acc <= next_threshold_acc;
    end
  end

endmodule
