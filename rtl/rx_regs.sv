// Registers of the receive logic on a simple word-clock bus.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,

    // BUS
    input  logic [7:0]  bus_address,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [31:0] bus_write_data,
    output logic [31:0] bus_read_data,

    // SETTINGS
    output logic        short_reach,
    output logic        train_enable,
    output logic        restart,            // one word, on a mode write or a restart command
    output logic        prbs31,
    output logic        check_enable,
    output logic        generate_enable,
    output logic        prbs_clear,
    output logic [48:0] tap_setting,        // 7-bit signed per tap, tap 0 lowest
    output logic [6:0]  tap_override,
    output logic [17:0] trim_setting,       // even, odd, error from the low bits
    output logic [2:0]  trim_override,
    output logic [79:0] timeouts,

    // STATE
    input  logic [48:0] tap_live,
    input  logic [6:0]  tap_parked,
    input  logic [17:0] trim_live,
    input  logic signed [6:0] threshold,
    input  logic signed [5:0] error_zero,
    input  logic [31:0] status,
    input  logic [23:0] train_words,
    input  logic        prbs_locked,
    input  logic [47:0] prbs_bits,
    input  logic [47:0] prbs_errors
);

  // ADDRESSES
  localparam logic [7:0] MODE = 8'h00, CONTROL = 8'h01, PRBS = 8'h02, STATUS = 8'h03;
  localparam logic [7:0] TAP0 = 8'h08, TRIM_EVEN = 8'h10, THRESHOLD = 8'h13;
  localparam logic [7:0] TIMEOUT_OFFSET = 8'h18, TRAIN_WORDS = 8'h1C;
  localparam logic [7:0] PRBS_BITS_LOW = 8'h20, PRBS_BITS_HIGH = 8'h21;
  localparam logic [7:0] PRBS_ERRORS_LOW = 8'h22, PRBS_ERRORS_HIGH = 8'h23;

  // RESET VALUES
  localparam int WIDE = 4;                // tap 4 takes a 7-bit code, the others 6 bits
  localparam logic [48:0] TAP_RESET = {7'sd0, 7'sd0, 7'sd0, 7'sd0, 7'sd31, 7'sd0, 7'sd0};
  localparam logic [79:0] TIMEOUT_RESET = {20'd4096, 20'd16384, 20'd1024, 20'd2048};

  logic [15:0] bits_high, errors_high;    // upper counter words, caught when the low word is read

  // A 6-bit tap reads back with bit 6 clear, as it was written.
  function automatic logic [6:0] readable(input int k, input logic [6:0] code);
    return k == WIDE ? code : {1'b0, code[5:0]};
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short_reach     <= 1'b0;
      train_enable    <= 1'b1;
      restart         <= 1'b0;
      prbs31          <= 1'b0;
      check_enable    <= 1'b1;
      generate_enable <= 1'b1;
      prbs_clear      <= 1'b0;
      tap_setting     <= TAP_RESET;
      tap_override    <= '0;
      trim_setting    <= '0;
      trim_override   <= '0;
      timeouts        <= TIMEOUT_RESET;
    end else begin
      restart    <= 1'b0;
      prbs_clear <= 1'b0;
      if (bus_write) begin
        case (bus_address)
          MODE: begin
            short_reach  <= bus_write_data[0];
            train_enable <= bus_write_data[1];
            restart      <= 1'b1;
          end
          CONTROL: begin
            restart    <= bus_write_data[0];
            prbs_clear <= bus_write_data[1];
          end
          PRBS: begin
            prbs31          <= bus_write_data[0];
            check_enable    <= bus_write_data[1];
            generate_enable <= bus_write_data[2];
          end
          default: begin
            for (int k = 0; k < 7; k++) begin
              if (bus_address == TAP0 + 8'(k)) begin
                tap_setting[7 * k +: 7] <= k == WIDE ? bus_write_data[6:0] : {bus_write_data[5], bus_write_data[5:0]};
                tap_override[k]         <= bus_write_data[8];
              end
            end
            for (int s = 0; s < 3; s++) begin
              if (bus_address == TRIM_EVEN + 8'(s)) begin
                trim_setting[6 * s +: 6] <= bus_write_data[5:0];
                trim_override[s]         <= bus_write_data[8];
              end
            end
            for (int t = 0; t < 4; t++)
              if (bus_address == TIMEOUT_OFFSET + 8'(t)) timeouts[20 * t +: 20] <= bus_write_data[19:0];
          end
        endcase
      end
    end
  end

  // READS
  // Read data is valid on the word after bus_read.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_read_data <= '0;
      bits_high     <= '0;
      errors_high   <= '0;
    end else if (bus_read) begin
      bus_read_data <= '0;
      case (bus_address)
        MODE:             bus_read_data <= {30'd0, train_enable, short_reach};
        PRBS:             bus_read_data <= {23'd0, prbs_locked, 5'd0, generate_enable, check_enable, prbs31};
        STATUS:           bus_read_data <= status;
        THRESHOLD:        bus_read_data <= {18'd0, error_zero, 1'b0, threshold};
        TRAIN_WORDS:      bus_read_data <= {8'd0, train_words};
        PRBS_BITS_LOW: begin
          bus_read_data <= prbs_bits[31:0];
          bits_high     <= prbs_bits[47:32];
        end
        PRBS_BITS_HIGH:   bus_read_data <= {16'd0, bits_high};
        PRBS_ERRORS_LOW: begin
          bus_read_data <= prbs_errors[31:0];
          errors_high   <= prbs_errors[47:32];
        end
        PRBS_ERRORS_HIGH: bus_read_data <= {16'd0, errors_high};
        default: begin
          for (int k = 0; k < 7; k++)
            if (bus_address == TAP0 + 8'(k))
              bus_read_data <= {7'd0, tap_parked[k], 1'd0, readable(k, tap_live[7 * k +: 7]),
                                7'd0, tap_override[k], 1'd0, readable(k, tap_setting[7 * k +: 7])};
          for (int s = 0; s < 3; s++)
            if (bus_address == TRIM_EVEN + 8'(s))
              bus_read_data <= {10'd0, trim_live[6 * s +: 6], 7'd0, trim_override[s], 2'd0, trim_setting[6 * s +: 6]};
          for (int t = 0; t < 4; t++)
            if (bus_address == TIMEOUT_OFFSET + 8'(t)) bus_read_data <= {12'd0, timeouts[20 * t +: 20]};
        end
      endcase
    end
  end

endmodule
