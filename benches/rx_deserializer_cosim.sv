// Wraps rx_deserializer in plain vectors for the d_cosim instance in ngspice.
`timescale 1ps / 1ps

// The Icarus shim of d_cosim carries at most 32 bits a port, so the two
// vectors are split. Taken in port order, most significant bit first, the
// node lists still read {rst_n, clk312, din} and {word_clk, err, data}.
module rx_deserializer_cosim (
    input  [5:0]  in_high,   // {rst_n, clk312, din[35:32]}
    input  [31:0] in_low,    // din[31:0]
    output [8:0]  out_high,  // {word_clk, err}
    output [31:0] out_mid,   // data[63:32]
    output [31:0] out_low    // data[31:0]
);

  rx_deserializer deserializer (
      .clk312  (in_high[4]),
      .rst_n   (in_high[5]),
      .din     ({in_high[3:0], in_low}),
      .word_clk(out_high[8]),
      .err     (out_high[7:0]),
      .data    ({out_mid, out_low})
  );

endmodule
