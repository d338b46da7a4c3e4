// Flags convergence when no code's 500-word mean has moved by more than one step across 2,000 words.
module convergence (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [55:0] codes,          // eight 7-bit signed codes
    output logic        converged
);

  localparam int BLOCK = 500;

  logic [8:0]   word_count;
  logic [135:0] sums;                   // 17-bit signed sum per code over the current block
  logic [407:0] history;                // three earlier block sums per code, 17 bits each
  logic [1:0]   blocks;                 // completed blocks, saturating at 3
  logic         block_end;
  logic [135:0] block_sum;
  logic         steady;

  assign block_end = word_count == 9'(BLOCK - 1);

  // THIS BLOCK'S SUMS
  always_comb begin
    for (int c = 0; c < 8; c++)
      block_sum[17 * c +: 17] = $signed(sums[17 * c +: 17]) + $signed(codes[7 * c +: 7]);
  end

  // SPREAD OVER FOUR BLOCKS
  // Sums stand for means, so one step of mean is BLOCK counts of sum.
  always_comb begin
    logic signed [16:0] value, highest, lowest;
    steady = blocks == 2'd3;
    for (int c = 0; c < 8; c++) begin
      highest = block_sum[17 * c +: 17];
      lowest  = highest;
      for (int b = 0; b < 3; b++) begin
        value = history[51 * c + 17 * b +: 17];
        if (value > highest) highest = value;
        if (value < lowest) lowest = value;
      end
      if (highest - lowest > 17'sd500) steady = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      sums       <= '0;
      history    <= '0;
      blocks     <= '0;
      converged  <= 1'b0;
    end else if (clear) begin
      word_count <= '0;
      sums       <= '0;
      history    <= '0;
      blocks     <= '0;
      converged  <= 1'b0;
    end else if (block_end) begin
      word_count <= '0;
      sums       <= '0;
      converged  <= steady;
      if (blocks != 2'd3) blocks <= blocks + 2'd1;
      for (int c = 0; c < 8; c++)
        history[51 * c +: 51] <= {history[51 * c +: 34], block_sum[17 * c +: 17]};
    end else begin
      word_count <= word_count + 9'd1;
      sums       <= block_sum;
    end
  end

endmodule
