// Finds the data bit position p0 that the error slicer samples, with the threshold at its zero code.
module error_align (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [63:0] data,
    input  logic [7:0]  err,
    output logic [2:0]  p0,
    output logic        found
);

  localparam logic [9:0] NEEDED = 10'd461;   // 90% of 512 pairs, rounded up

  logic [5:0]  word_count;
  logic [31:0] hits;                         // 4 bits per candidate position, this word
  logic        hits_valid;
  logic [79:0] totals;                       // 10 bits per candidate position
  logic        deciding;                     // the totals hold a whole window

  // MATCHES PER POSITION
  logic [31:0] word_hits;

  always_comb begin
    for (int position = 0; position < 8; position++) begin
      word_hits[4 * position +: 4] = '0;
      for (int j = 0; j < 8; j++)
        word_hits[4 * position +: 4] = word_hits[4 * position +: 4] + 4'(data[8 * j + position] == err[j]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) hits <= '0;
    else hits <= word_hits;
  end

  // PASSING POSITION
  // Only one position can reach 90% on a random pattern, because its neighbours agree with it half
  // the time, so the lowest passing position is taken and the totals need no compare among them.
  logic [7:0] passing;
  logic [2:0] first;

  always_comb begin
    first = '0;
    for (int position = 7; position >= 0; position--) begin
      passing[position] = totals[10 * position +: 10] >= NEEDED;
      if (passing[position]) first = 3'(position);
    end
  end

  // 64-WORD WINDOWS
  // A window that finds no position starts another, until the step's time-out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      hits_valid <= 1'b0;
      totals     <= '0;
      deciding   <= 1'b0;
      p0         <= '0;
      found      <= 1'b0;
    end else if (start) begin
      word_count <= '0;
      hits_valid <= 1'b0;
      totals     <= '0;
      deciding   <= 1'b0;
      found      <= 1'b0;
    end else if (!found) begin
      hits_valid <= 1'b1;
      deciding   <= 1'b0;
      if (deciding) begin
        totals <= '0;
        if (|passing) begin
          p0    <= first;
          found <= 1'b1;
        end
      end else if (hits_valid) begin
        for (int position = 0; position < 8; position++)
          totals[10 * position +: 10] <= totals[10 * position +: 10] + 10'(hits[4 * position +: 4]);
        word_count <= word_count + 6'd1;
        deciding   <= word_count == 6'd63;
      end
    end
  end

endmodule
