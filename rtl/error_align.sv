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
  logic [79:0] hit_counts;                       // 10 bits per candidate position
  logic [79:0] totals;
  logic [2:0]  best;
  logic [9:0]  best_total;
  logic [3:0]  hits;

  // MATCHES PER POSITION
  always_comb begin
    for (int position = 0; position < 8; position++) begin
      hits = '0;
      for (int j = 0; j < 8; j++) hits = hits + 4'(data[8 * j + position] == err[j]);
      totals[10 * position +: 10] = hit_counts[10 * position +: 10] + 10'(hits);
    end
  end

  // BEST POSITION
  always_comb begin
    best       = '0;
    best_total = totals[9:0];
    for (int position = 1; position < 8; position++) begin
      if (totals[10 * position +: 10] > best_total) begin
        best       = 3'(position);
        best_total = totals[10 * position +: 10];
      end
    end
  end

  // 64-WORD WINDOWS
  // A window that finds no position starts another, until the step's time-out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      hit_counts    <= '0;
      p0         <= '0;
      found      <= 1'b0;
    end else if (start) begin
      word_count <= '0;
      hit_counts    <= '0;
      found      <= 1'b0;
    end else if (!found) begin
      word_count <= word_count + 6'd1;
      if (word_count == 6'd63) begin
        hit_counts <= '0;
        if (best_total >= NEEDED) begin
          p0    <= best;
          found <= 1'b1;
        end
      end else begin
        hit_counts <= totals;
      end
    end
  end

endmodule
