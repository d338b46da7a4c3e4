// Trims the even, odd and error slicers at once toward a ones density of one half.
module offset_cal (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [63:0]       data,
    input  logic [7:0]        err,
    output logic signed [5:0] trim_even,
    output logic signed [5:0] trim_odd,
    output logic signed [5:0] trim_error,
    output logic              done,
    output logic [2:0]        at_end       // error, odd, even
);

  localparam logic signed [5:0] LOW  = -6'sd32;
  localparam logic signed [5:0] HIGH = 6'sd31;

  logic [3:0] word_count;
  logic [9:0] ones_even, ones_odd;    // up to 512 over 16 words
  logic [7:0] ones_error;             // up to 128 over 16 words
  logic [5:0] word_even, word_odd;
  logic [3:0] word_error;
  logic [5:0] counted_even, counted_odd;     // the word's counts, registered
  logic [3:0] counted_error;
  logic       counted;                       // they belong to this search
  logic       decide;
  logic [2:0] up, down, slicer_done;
  logic [9:0] total_even, total_odd;
  logic [7:0] total_error;

  // ONES IN THIS WORD
  always_comb begin
    word_even  = '0;
    word_odd   = '0;
    word_error = '0;
    for (int i = 0; i < 32; i++) begin
      word_even = word_even + 6'(data[2 * i]);
      word_odd  = word_odd + 6'(data[2 * i + 1]);
    end
    for (int j = 0; j < 8; j++) word_error = word_error + 4'(err[j]);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted_even  <= '0;
      counted_odd   <= '0;
      counted_error <= '0;
      counted       <= 1'b0;
    end else begin
      counted_even  <= word_even;
      counted_odd   <= word_odd;
      counted_error <= word_error;
      counted       <= !start;
    end
  end

  // DENSITY OVER 16 WORDS
  assign decide      = counted && word_count == 4'd15;
  assign total_even  = ones_even + 10'(counted_even);
  assign total_odd   = ones_odd + 10'(counted_odd);
  assign total_error = ones_error + 8'(counted_error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_count <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      ones_error <= '0;
    end else if (start || decide) begin
      word_count <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      ones_error <= '0;
    end else if (counted) begin
      word_count <= word_count + 4'd1;
      ones_even  <= total_even;
      ones_odd   <= total_odd;
      ones_error <= total_error;
    end
  end

  // A slicer that reads ones too often sits above its threshold, so its code goes up.
  assign up[0]   = decide && total_even > 10'd256;
  assign down[0] = decide && total_even < 10'd256;
  assign up[1]   = decide && total_odd > 10'd256;
  assign down[1] = decide && total_odd < 10'd256;
  assign up[2]   = decide && total_error > 8'd64;
  assign down[2] = decide && total_error < 8'd64;

  // SEARCHES
  reversal_search #(.WIDTH(6)) even_search (
      .clk, .rst_n, .start, .start_code(6'sd0), .low(LOW), .high(HIGH),
      .step_up(up[0]), .step_down(down[0]),
      .code(trim_even), .code_sum(), .done(slicer_done[0]), .at_end(at_end[0]));

  reversal_search #(.WIDTH(6)) odd_search (
      .clk, .rst_n, .start, .start_code(6'sd0), .low(LOW), .high(HIGH),
      .step_up(up[1]), .step_down(down[1]),
      .code(trim_odd), .code_sum(), .done(slicer_done[1]), .at_end(at_end[1]));

  reversal_search #(.WIDTH(6)) error_search (
      .clk, .rst_n, .start, .start_code(6'sd0), .low(LOW), .high(HIGH),
      .step_up(up[2]), .step_down(down[2]),
      .code(trim_error), .code_sum(), .done(slicer_done[2]), .at_end(at_end[2]));

  assign done = &slicer_done;

endmodule
