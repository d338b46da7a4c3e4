// PRBS7 and PRBS31 word generator and self-synchronising checker with 48-bit bit and error counters.
module prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs31,           // 0 for PRBS7 (x^7 + x^6 + 1), 1 for PRBS31 (x^31 + x^28 + 1)
    input  logic        generate_enable,
    input  logic        check_enable,
    input  logic        clear,
    input  logic [63:0] data,             // data[0] received first
    output logic [63:0] pattern,          // pattern[0] sent first
    output logic        locked,
    output logic [47:0] bit_count,
    output logic [47:0] error_count
);

  // Bit n of either sequence is bit n - LONG xor bit n - SHORT. Each word bit is written as the
  // parity of the recent bits that its constant mask picks, so it is one balanced XOR tree rather
  // than a chain through the bits before it, and the pattern is selected once at the end.
  function automatic logic [63:0] extend(input logic [30:0] recent, input logic prbs31);
    logic [30:0] masks7[95], masks31[95];   // recent[30] is the latest bit before the word
    logic [63:0] bits7, bits31;
    for (int i = 0; i < 31; i++) begin
      masks7[i]  = 31'(1) << i;
      masks31[i] = 31'(1) << i;
    end
    for (int i = 31; i < 95; i++) begin
      masks7[i]  = masks7[i - 7] ^ masks7[i - 6];
      masks31[i] = masks31[i - 31] ^ masks31[i - 28];
    end
    for (int i = 0; i < 64; i++) begin
      bits7[i]  = ^(recent & masks7[i + 31]);
      bits31[i] = ^(recent & masks31[i + 31]);
    end
    return prbs31 ? bits31 : bits7;
  endfunction

  // Wrong bits of a word, counted by bytes on the word's own cycle and added up on the next.
  function automatic logic [31:0] byte_counts(input logic [63:0] word);
    logic [1:0] twos[32];
    logic [2:0] fours[16];
    logic [31:0] counts;
    for (int i = 0; i < 32; i++) twos[i] = 2'(word[2 * i]) + 2'(word[2 * i + 1]);
    for (int i = 0; i < 16; i++) fours[i] = 3'(twos[2 * i]) + 3'(twos[2 * i + 1]);
    for (int i = 0; i < 8; i++) counts[4 * i +: 4] = 4'(fours[2 * i]) + 4'(fours[2 * i + 1]);
    return counts;
  endfunction

  function automatic logic [6:0] byte_total(input logic [31:0] counts);
    logic [4:0] pairs[4];
    logic [5:0] halves[2];
    for (int i = 0; i < 4; i++) pairs[i] = 5'(counts[8 * i +: 4]) + 5'(counts[8 * i + 4 +: 4]);
    for (int i = 0; i < 2; i++) halves[i] = 6'(pairs[2 * i]) + 6'(pairs[2 * i + 1]);
    return 7'(halves[0]) + 7'(halves[1]);
  endfunction

  // GENERATOR
  logic [30:0] sent;
  logic [63:0] next_pattern;

  assign next_pattern = extend(sent, prbs31);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sent    <= '1;
      pattern <= '0;
    end else if (generate_enable) begin
      pattern <= next_pattern;
      sent    <= next_pattern[63:33];
    end
  end

  // CHECKER
  // The checker locks on a word that its own previous bits predict, then runs a reference of its
  // own, so a wrong bit counts once rather than once for each tap it passes through. One extension
  // serves both, from the received bits until it locks and from the reference after.
  logic [30:0] received;                // last 31 bits received
  logic [30:0] reference;               // expected last 31 bits once locked
  logic [63:0] expected;
  logic [31:0] wrong;                   // wrong bits of a locked word in each byte
  logic        counting;                // wrong holds a counted word
  logic [6:0]  word_errors;

  assign expected    = extend(locked ? reference : received, prbs31);
  assign word_errors = byte_total(wrong);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received    <= '0;
      reference   <= '0;
      locked      <= 1'b0;
      wrong       <= '0;
      counting    <= 1'b0;
    end else begin
      received <= data[63:33];
      counting <= 1'b0;
      if (!check_enable) begin
        locked <= 1'b0;
      end else if (!locked) begin
        if (expected == data && data[63:33] != '0) begin
          locked    <= 1'b1;
          reference <= data[63:33];
        end
      end else begin
        reference <= expected[63:33];
        wrong     <= byte_counts(expected ^ data);
        counting  <= 1'b1;
        // A pattern this far off is another pattern or none, so the checker starts again.
        if (counting && word_errors > 7'd16) locked <= 1'b0;
      end
    end
  end

  // COUNTERS
  // A locked word's wrong bits are counted by bytes on its own word and added on the next. Each
  // 48-bit count is added in a 12-bit lower part and a 36-bit upper part, which takes the carry a
  // word later, and the pending carry is added on the way out, so a count read out is always whole.
  localparam int LOW = 12;
  localparam int HIGH = 48 - LOW;

  logic [LOW-1:0]  bits_low, errors_low;
  logic [HIGH-1:0] bits_high, errors_high;
  logic            bits_carry, errors_carry;

  assign bit_count   = {bits_high + HIGH'(bits_carry), bits_low};
  assign error_count = {errors_high + HIGH'(errors_carry), errors_low};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_low     <= '0;
      bits_carry   <= 1'b0;
      bits_high    <= '0;
      errors_low   <= '0;
      errors_carry <= 1'b0;
      errors_high  <= '0;
    end else if (clear) begin
      bits_low     <= '0;
      bits_carry   <= 1'b0;
      bits_high    <= '0;
      errors_low   <= '0;
      errors_carry <= 1'b0;
      errors_high  <= '0;
    end else begin
      {bits_carry, bits_low}     <= counting ? {1'b0, bits_low} + (LOW + 1)'(64) : {1'b0, bits_low};
      {errors_carry, errors_low} <= counting ? {1'b0, errors_low} + (LOW + 1)'(word_errors) : {1'b0, errors_low};
      bits_high   <= bits_high + HIGH'(bits_carry);
      errors_high <= errors_high + HIGH'(errors_carry);
    end
  end

endmodule
