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
  // the decisions on either side of its offset, which is zero when they differ. Each sample
  // votes +1, -1 or 0 and the eight votes are added as a tree.
  function automatic logic signed [4:0] total(input logic [15:0] votes);   // eight 2-bit signed votes
    logic signed [2:0] pairs[4];
    logic signed [3:0] halves[2];
    for (int i = 0; i < 4; i++) pairs[i] = 3'($signed(votes[4 * i +: 2])) + 3'($signed(votes[4 * i + 2 +: 2]));
    for (int i = 0; i < 2; i++) halves[i] = 4'(pairs[2 * i]) + 4'(pairs[2 * i + 1]);
    return 5'(halves[0]) + 5'(halves[1]);
  endfunction

  always_comb begin
    logic [15:0] votes;
    int near, far;
    for (int k = 0; k < 7; k++) begin
      near = 2 - ((k - MAIN) >>> 1);
      far  = 2 - ((k - MAIN + 1) >>> 1);
      for (int j = 0; j < 8; j++) begin
        if (window[4 * j + 2] && window[4 * j + near] == window[4 * j + far])
          votes[2 * j +: 2] = (window_err[j] ^ window[4 * j + near]) ? 2'sd1 : -2'sd1;
        else
          votes[2 * j +: 2] = 2'sd0;
      end
      word_tap_inc[5 * k +: 5] = total(votes);
    end
    for (int j = 0; j < 8; j++)
      votes[2 * j +: 2] = !window[4 * j + 2] ? 2'sd0 : window_err[j] ? 2'sd1 : -2'sd1;
    word_threshold_inc = total(votes);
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
  // An accumulator decides its step on one word and the code takes it on the next, with the leak.
  // A word moves a code by one step at most, and by one more toward zero on a leak word, so the
  // step and the leak are added as one small delta before the clip.
  logic [48:0] next_taps;
  logic [55:0] next_tap_acc;
  logic [6:0]  next_up, next_down, tap_up, tap_down;
  logic        leak_now;
  logic        adapt, taps_adapt;

  assign adapt      = enable && inc_valid;
  assign taps_adapt = adapt && taps_enable && !taps_waiting;

  always_comb begin
    logic signed [7:0] acc, limit, code, delta;
    logic              above, below;
    next_taps    = taps;
    next_tap_acc = tap_acc;
    next_up      = '0;
    next_down    = '0;
    for (int k = 0; k < 7; k++) begin
      if (k != MAIN) begin
        acc          = $signed(tap_acc[8 * k +: 8]) + $signed(tap_inc[5 * k +: 5]);
        next_up[k]   = acc >= STEP;
        next_down[k] = acc <= -STEP;
        next_tap_acc[8 * k +: 8] = next_up[k] || next_down[k] ? 8'sd0 : acc;

        limit = k == WIDE ? 8'sd63 : 8'sd31;
        code  = 8'($signed(taps[7 * k +: 7]));
        above = (code > 0 && !(code == 8'sd1 && tap_down[k])) || (code == 0 && tap_up[k]);
        below = (code < 0 && !(code == -8'sd1 && tap_up[k])) || (code == 0 && tap_down[k]);
        delta = tap_up[k] ? 8'sd1 : tap_down[k] ? -8'sd1 : 8'sd0;
        if (leak_now && above) delta = delta - 8'sd1;
        else if (leak_now && below) delta = delta + 8'sd1;
        code = code + delta;
        if (code > limit) code = limit;
        if (code < -limit) code = -limit;
        next_taps[7 * k +: 7] = code[6:0];
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taps       <= '0;
      tap_acc    <= '0;
      tap_up     <= '0;
      tap_down   <= '0;
      leak_now   <= 1'b0;
      leak_count <= '0;
    end else if (load) begin
      taps       <= start_taps;
      tap_acc    <= '0;
      tap_up     <= '0;
      tap_down   <= '0;
      leak_now   <= 1'b0;
      leak_count <= '0;
    end else begin
      taps     <= next_taps;
      tap_up   <= taps_adapt ? next_up : '0;
      tap_down <= taps_adapt ? next_down : '0;
      leak_now <= taps_adapt && leak;
      if (taps_adapt) begin
        leak_count <= leak_count + 8'd1;
        tap_acc    <= next_tap_acc;
      end
    end
  end

  // THRESHOLD
  // From a low start every error sample reads high, which would drive the taps next to the main
  // tap far negative before the threshold arrives, and leakage takes thousands of words to undo
  // that. The first adaptation therefore holds the taps until the threshold reaches the +1
  // samples, that is until a word in which they no longer all read high.
  logic signed [7:0] next_threshold_acc;
  logic              threshold_up, threshold_down, threshold_step;
  logic signed [6:0] next_threshold;

  assign threshold_fell     = adapt && threshold_inc <= 5'sd0;
  assign next_threshold_acc = threshold_acc + 8'(threshold_inc);

  always_comb begin
    logic signed [7:0] code;
    code = 8'(threshold) + (threshold_up ? 8'sd1 : threshold_down ? -8'sd1 : 8'sd0);
    if (code > 8'(threshold_high)) code = 8'(threshold_high);
    if (code < 8'(threshold_low)) code = 8'(threshold_low);
    next_threshold = code[6:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      threshold      <= '0;
      threshold_acc  <= '0;
      threshold_up   <= 1'b0;
      threshold_down <= 1'b0;
      threshold_step <= 1'b0;
      taps_waiting   <= 1'b0;
    end else if (load) begin
      threshold      <= start_threshold;
      threshold_acc  <= '0;
      threshold_up   <= 1'b0;
      threshold_down <= 1'b0;
      threshold_step <= 1'b0;
      taps_waiting   <= threshold_first;
    end else begin
      threshold_up   <= adapt && next_threshold_acc >= STEP;
      threshold_down <= adapt && next_threshold_acc <= -STEP;
      threshold_step <= adapt;
      if (threshold_step) threshold <= next_threshold;
      if (adapt) begin
        if (threshold_fell) taps_waiting <= 1'b0;
        threshold_acc <= next_threshold_acc >= STEP || next_threshold_acc <= -STEP ? 8'sd0 : next_threshold_acc;
      end
    end
  end

endmodule
