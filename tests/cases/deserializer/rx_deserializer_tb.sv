// Self-checking bench for rx_deserializer: known groups in, paired words out.
`timescale 1ps / 1ps

module rx_deserializer_tb;

  logic        clk312 = 1'b0;
  logic        rst_n = 1'b1;
  logic [35:0] din = '0;
  logic        word_clk;
  logic [63:0] data;
  logic [7:0]  err;

  rx_deserializer dut (.*);

  always #1600 clk312 = ~clk312;

  // GROUP SOURCE
  // Groups change on the falling edge, half a period away from capture.
  int unsigned count = 0;
  always @(negedge clk312) begin
    count <= count + 1;
    din   <= {count[3:0] ^ 4'hA, count * 32'h9E3779B1};
  end

  // CAPTURE RECORD
  logic [35:0] groups[0:255];
  int edges = 0;
  always @(posedge clk312) begin
    if (rst_n) begin
      groups[edges] = din;
      edges = edges + 1;
    end
  end

  // TIME ORDER
  // Bit t of the word is bit t mod 8 of its group of eight, which one stream carries, and the
  // (t / 8) mod 4-th bit of that stream in the TSPC group.
  function automatic logic [63:0] in_time_order(input logic [35:0] first, input logic [35:0] second);
    logic [63:0] word;
    for (int t = 0; t < 64; t++) begin
      for (int stream = 0; stream < 8; stream++) begin
        if (dut.STREAM_POSITION[3 * stream +: 3] == t % 8)
          word[t] = t < 32 ? first[4 * stream + (t / 8) % 4] : second[4 * stream + (t / 8) % 4];
      end
    end
    return word;
  endfunction

  // WORD CHECK
  int words = 0;
  int failures = 0;
  int unknown = 0;
  logic [63:0] want_data;
  logic [7:0]  want_err;
  always @(posedge word_clk) begin
    #100;
    if (edges >= 3) begin
      want_data = in_time_order(groups[edges-3], groups[edges-2]);
      want_err  = {groups[edges-2][34:32], groups[edges-3][35:32], edges >= 4 ? groups[edges-4][35] : 1'b0};
    end else begin
      want_data = '0;
      want_err  = '0;
    end
    if (data !== want_data || err !== want_err) begin
      failures = failures + 1;
      $display("word %0d: data %h err %h, expected %h %h", words, data, err, want_data, want_err);
    end
    words = words + 1;
  end

  // UNKNOWN OUTPUTS
  // Icarus returns 1 from $isunknown on this 73-bit concatenation even when
  // every bit is known, so the reduction XOR is compared with x instead.
  always @(negedge clk312) begin
    if ($time > 1000 && (^{word_clk, data, err}) === 1'bx) unknown = unknown + 1;
  end

  // The reset is pulsed so that every asynchronous clear sees an edge.
  initial begin
    #500 rst_n = 1'b0;
    #9500 rst_n = 1'b1;
    #102400;
    $display("words=%0d failures=%0d unknown=%0d", words, failures, unknown);
    $finish;
  end

endmodule
