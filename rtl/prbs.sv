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

  // Bit n of either sequence is bit n - LONG xor bit n - SHORT.
  function automatic logic [63:0] extend(input logic [30:0] recent, input logic prbs31);
    logic [94:0] bits;                  // recent[30] is the latest bit before the word
    bits = {64'b0, recent};
    for (int i = 31; i < 95; i++)
      bits[i] = prbs31 ? bits[i - 31] ^ bits[i - 28] : bits[i - 7] ^ bits[i - 6];
    return bits[94:31];
  endfunction

  function automatic logic [6:0] ones(input logic [63:0] word);
    logic [6:0] count;
    count = '0;
    for (int i = 0; i < 64; i++) count = count + 7'(word[i]);
    return count;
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
  // own, so a wrong bit counts once rather than once for each tap it passes through.
  logic [30:0] received;                // last 31 bits received
  logic [30:0] reference;               // expected last 31 bits once locked
  logic [63:0] predicted, expected;
  logic [6:0]  sync_errors, word_errors;

  assign predicted   = extend(received, prbs31);
  assign expected    = extend(reference, prbs31);
  assign sync_errors = ones(predicted ^ data);
  assign word_errors = ones(expected ^ data);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received    <= '0;
      reference   <= '0;
      locked      <= 1'b0;
      bit_count   <= '0;
      error_count <= '0;
    end else begin
      received <= data[63:33];
      if (clear) begin
        bit_count   <= '0;
        error_count <= '0;
      end
      if (!check_enable) begin
        locked <= 1'b0;
      end else if (!locked) begin
        if (sync_errors == 7'd0 && data[63:33] != '0) begin
          locked    <= 1'b1;
          reference <= data[63:33];
        end
      end else begin
        reference <= expected[63:33];
        if (!clear) begin
          bit_count   <= bit_count + 48'd64;
          error_count <= error_count + 48'(word_errors);
        end
        // A pattern this far off is another pattern or none, so the checker starts again.
        if (word_errors > 7'd16) locked <= 1'b0;
      end
    end
  end

endmodule
