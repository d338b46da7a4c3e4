// Pairs two 36-bit TSPC groups into one 64-bit data word and 8 error bits.
module rx_deserializer (
    input  logic        clk312,
    input  logic        rst_n,
    input  logic [35:0] din,
    output logic        word_clk,
    output logic [63:0] data,
    output logic [7:0]  err
);

  logic [35:0] early;      // first group of the pair
  logic [71:0] pair;       // both groups, stable across the word_clk rising edge

  // GROUP PAIRING
  always_ff @(posedge clk312 or negedge rst_n) begin
    if (!rst_n) begin
      word_clk <= 1'b0;
      early    <= '0;
      pair     <= '0;
    end else begin
      word_clk <= ~word_clk;
      if (!word_clk) early <= din;
      else           pair  <= {din, early};
    end
  end

  // WORD OUTPUT
  // pair changes only while word_clk falls, so it is registered on the
  // word_clk rising edge without a race against the clk312 registers.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      data <= '0;
      err  <= '0;
    end else begin
      data <= {pair[67:36], pair[31:0]};
      err  <= {pair[71:68], pair[35:32]};
    end
  end

endmodule
