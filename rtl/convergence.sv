// Flags convergence when no code's 500-word mean has moved by more than one step across 2,000 words.
module convergence (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [55:0] codes,          // eight 7-bit signed codes
    output logic        converged
);

  localparam int BLOCK = 500;
  localparam int SHIFT = 5;             // a kept mean is the block sum over 32, 1/15.6 of a step
  localparam int KEPT  = 16 - SHIFT;
  localparam logic signed [KEPT:0] SPREAD = 16;   // one step of mean, rounded up to whole kept units

  logic [8:0]           word_count;
  logic                 first_round;    // no block has ended yet
  logic [1:0]           blocks;         // blocks in the history, saturating at 3
  logic [127:0]         sums;           // 16-bit signed sum per code
  logic [8*3*KEPT-1:0]  history;        // three earlier kept means per code, next code checked lowest
  logic                 all_steady;     // codes 0 to 6 of this round have been steady
  logic                 checking;       // this word ends one code's block
  logic [2:0]           current;        // the code whose block ends on this word

  // STAGGERED BLOCKS
  // Code c's block ends on word c of each 500, so one code a word is checked against its history.
  assign checking = word_count < 9'd8;
  assign current  = word_count[2:0];

  // CHECK OF ONE CODE
  // The ended block's kept mean is registered on its own word and compared with the code's history
  // on the next. The codes are checked in turn, so the history rotates by one code each check and
  // the code being checked always sits at its bottom.
  logic                   ended;        // mean holds a block that has just ended
  logic [2:0]             ended_code;
  logic signed [KEPT-1:0] mean;
  logic                   steady;

  always_comb begin
    logic signed [KEPT-1:0] values[4];
    logic signed [KEPT:0]   difference;
    values[0] = mean;
    for (int b = 0; b < 3; b++) values[b + 1] = history[b * KEPT +: KEPT];
    steady = blocks == 2'd3;
    for (int i = 0; i < 4; i++) begin
      for (int j = i + 1; j < 4; j++) begin
        difference = (KEPT + 1)'(values[i]) - (KEPT + 1)'(values[j]);
        if (difference > SPREAD || difference < -SPREAD) steady = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count  <= '0;
      first_round <= 1'b1;
      blocks      <= '0;
      sums        <= '0;
      history     <= '0;
      ended       <= 1'b0;
      ended_code  <= '0;
      mean        <= '0;
      all_steady  <= 1'b0;
      converged   <= 1'b0;
    end else if (clear) begin
      word_count  <= '0;
      first_round <= 1'b1;
      blocks      <= '0;
      sums        <= '0;
      history     <= '0;
      ended       <= 1'b0;
      ended_code  <= '0;
      mean        <= '0;
      all_steady  <= 1'b0;
      converged   <= 1'b0;
    end else begin
      word_count <= word_count == 9'(BLOCK - 1) ? 9'd0 : word_count + 9'd1;
      if (word_count == 9'(BLOCK - 1)) first_round <= 1'b0;

      // SUMS
      for (int c = 0; c < 8; c++) begin
        if (checking && current == 3'(c))
          sums[16 * c +: 16] <= 16'($signed(codes[7 * c +: 7]));
        else
          sums[16 * c +: 16] <= $signed(sums[16 * c +: 16]) + 16'($signed(codes[7 * c +: 7]));
      end

      // ENDED BLOCK
      ended      <= checking && !first_round;
      ended_code <= current;
      mean       <= sums[16 * current + SHIFT +: KEPT];

      // HISTORY AND DECISION
      if (ended) begin
        history <= {history[0 +: 2 * KEPT], mean, history[3 * KEPT +: 7 * 3 * KEPT]};
        all_steady <= (ended_code == 3'd0 || all_steady) && steady;
        if (ended_code == 3'd7) begin
          converged <= all_steady && steady;
          if (blocks != 2'd3) blocks <= blocks + 2'd1;
        end
      end
    end
  end

endmodule
