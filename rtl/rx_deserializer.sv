// Pairs two 36-bit TSPC groups into one 64-bit data word, in time order, and 8 error bits.
module rx_deserializer #(
    // Position of stream k's bit within each group of eight received bits, three bits a
    // stream with stream 0 lowest, fixed by the dividers' start state.
    parameter logic [23:0] STREAM_POSITION = {3'd1, 3'd5, 3'd3, 3'd7, 3'd0, 3'd4, 3'd2, 3'd6}
) (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [35:0] din,
    output logic        word_clk,
    output logic [63:0] data,
    output logic [7:0]  err
);

  logic [35:0] early;      // first group of the pair
  logic [71:0] pair;       // both groups, stable across the word_clk rising edge
  logic [63:0] ordered;    // pair's data bits, data[0] received first
  logic        err_carry;  // last error bit of the previous pair
  (* keep *) logic phase_n;  // inverse of word_clk, for the enables

  // GROUP PAIRING
  // The divider and the enables both follow their own phase flop, so the divided clock reaches
  // clock pins only and the clock tree can be built on it. The phase flop is kept apart from the
  // divider flop, which would otherwise be merged with it.
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      word_clk <= 1'b0;
      phase_n  <= 1'b1;
      early    <= '0;
      pair     <= '0;
    end else begin
      word_clk <= phase_n;
      phase_n  <= ~phase_n;
      if (phase_n) early <= din;
      else         pair  <= {din, early};
    end
  end

  // TIME ORDER
  // din[4k+m] holds the m-th bit, oldest first, of stream k.
  always_comb begin
    for (int stream = 0; stream < 8; stream++) begin
      for (int m = 0; m < 4; m++) begin
        ordered[8 * m + STREAM_POSITION[3 * stream +: 3]]      = pair[4 * stream + m];
        ordered[32 + 8 * m + STREAM_POSITION[3 * stream +: 3]] = pair[36 + 4 * stream + m];
      end
    end
  end

  // WORD OUTPUT
  // pair changes only while word_clk falls, so it is registered on the
  // word_clk rising edge without a race against the clk312 registers.
  // The decimated error sample of each group belongs to the first bit of the
  // next group, so the error bits move one place later, and err[j] pairs with
  // data[8j + p0] where p0 is even.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      data      <= '0;
      err       <= '0;
      err_carry <= 1'b0;
    end else begin
      data      <= ordered;
      err       <= {pair[70:68], pair[35:32], err_carry};
      err_carry <= pair[71];
    end
  end

endmodule
