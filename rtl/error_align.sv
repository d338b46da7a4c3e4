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
  logic        deciding;                     // the pair winners of a whole window are held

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

  // BEST POSITION
  // The totals are registered before this compare, which takes two words after each window, the
  // pairs first and then the best of the four pair winners.
  logic [11:0] pair_best;                    // 3 bits per pair
  logic [39:0] pair_total;                   // 10 bits per pair
  logic [2:0]  best;
  logic [9:0]  best_total;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      if (totals[10 * (2 * i + 1) +: 10] > totals[10 * (2 * i) +: 10]) begin
        pair_best[3 * i +: 3]   = 3'(2 * i + 1);
        pair_total[10 * i +: 10] = totals[10 * (2 * i + 1) +: 10];
      end else begin
        pair_best[3 * i +: 3]   = 3'(2 * i);
        pair_total[10 * i +: 10] = totals[10 * (2 * i) +: 10];
      end
    end
  end

  logic [11:0] held_best;
  logic [39:0] held_total;

  always_comb begin
    logic [2:0] half_best[2];
    logic [9:0] half_total[2];
    for (int i = 0; i < 2; i++) begin
      if (held_total[10 * (2 * i + 1) +: 10] > held_total[10 * (2 * i) +: 10]) begin
        half_best[i]  = held_best[3 * (2 * i + 1) +: 3];
        half_total[i] = held_total[10 * (2 * i + 1) +: 10];
      end else begin
        half_best[i]  = held_best[3 * (2 * i) +: 3];
        half_total[i] = held_total[10 * (2 * i) +: 10];
      end
    end
    if (half_total[1] > half_total[0]) begin
      best       = half_best[1];
      best_total = half_total[1];
    end else begin
      best       = half_best[0];
      best_total = half_total[0];
    end
  end

  // 64-WORD WINDOWS
  // A window that finds no position starts another, until the step's time-out.
  logic pairing;                             // totals hold a whole window

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      hits_valid <= 1'b0;
      totals     <= '0;
      pairing    <= 1'b0;
      deciding   <= 1'b0;
      held_best  <= '0;
      held_total <= '0;
      p0         <= '0;
      found      <= 1'b0;
    end else if (start) begin
      word_count <= '0;
      hits_valid <= 1'b0;
      totals     <= '0;
      pairing    <= 1'b0;
      deciding   <= 1'b0;
      found      <= 1'b0;
    end else if (!found) begin
      hits_valid <= 1'b1;
      pairing    <= 1'b0;
      deciding   <= pairing;
      if (pairing) begin
        held_best  <= pair_best;
        held_total <= pair_total;
        totals     <= '0;
      end else if (deciding) begin
        if (best_total >= NEEDED) begin
          p0    <= best;
          found <= 1'b1;
        end
      end else if (hits_valid) begin
        for (int position = 0; position < 8; position++)
          totals[10 * position +: 10] <= totals[10 * position +: 10] + 10'(hits[4 * position +: 4]);
        word_count <= word_count + 6'd1;
        pairing    <= word_count == 6'd63;
      end
    end
  end

endmodule
