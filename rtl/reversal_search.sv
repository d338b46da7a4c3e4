// Steps a signed code toward a balance point and settles at the midpoint of its first two reversals.
module reversal_search #(
    parameter int WIDTH = 6
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,        // load start_code and search again
    input  logic signed [WIDTH-1:0] start_code,
    input  logic signed [WIDTH-1:0] low,          // range of the code
    input  logic signed [WIDTH-1:0] high,
    input  logic                    step_up,
    input  logic                    step_down,
    output logic signed [WIDTH-1:0] code,
    output logic                    done,
    output logic signed [WIDTH:0]   code_sum,     // both reversal codes added, twice the midpoint
    output logic                    at_end        // held at an end of the range for 8 steps
);

  logic signed [WIDTH-1:0] first_reversal;
  logic                    moved;               // a step has been taken
  logic                    last_up;             // direction of the last step
  logic                    reversed;            // the first reversal is behind us
  logic [3:0]              end_steps;
  logic                    wants_step;
  logic                    reversal;
  logic                    blocked;
  logic signed [WIDTH:0]   reversal_sum;

  assign wants_step   = (step_up ^ step_down) && !done && !at_end;
  assign reversal     = moved && (step_up != last_up);
  assign blocked      = step_up ? (code >= high) : (code <= low);
  assign reversal_sum = {first_reversal[WIDTH-1], first_reversal} + {code[WIDTH-1], code};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= '0;
      code_sum       <= '0;
      first_reversal <= '0;
      moved          <= 1'b0;
      last_up        <= 1'b0;
      reversed       <= 1'b0;
      end_steps      <= '0;
      done           <= 1'b0;
      at_end         <= 1'b0;
    end else if (start) begin
      code           <= start_code;
      code_sum       <= '0;
      first_reversal <= '0;
      moved          <= 1'b0;
      last_up        <= 1'b0;
      reversed       <= 1'b0;
      end_steps      <= '0;
      done           <= 1'b0;
      at_end         <= 1'b0;
    end else if (wants_step) begin
      // REVERSALS
      // Each reversal code is the first code that read the other way, so their midpoint
      // lies between the two switching levels and the slicer's hysteresis cancels.
      if (reversal && reversed) begin
        code     <= reversal_sum[WIDTH:1];
        code_sum <= reversal_sum;
        done     <= 1'b1;
      end else begin
        if (reversal) begin
          first_reversal <= code;
          reversed       <= 1'b1;
        end
        moved   <= 1'b1;
        last_up <= step_up;

        // STEP OR END STOP
        if (blocked) begin
          end_steps <= end_steps + 4'd1;
          if (end_steps == 4'd7) at_end <= 1'b1;
        end else begin
          end_steps <= '0;
          code      <= step_up ? code + 1 : code - 1;
        end
      end
    end
  end

endmodule
