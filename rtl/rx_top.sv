// Deserializer and receive logic under one top, with a reset synchroniser for each clock domain.
module rx_top (
    input  logic        clk312,
    input  logic        rst_n,              // asynchronous, active low
    input  logic [35:0] din,                // TSPC groups, change after the clk312 falling edge

    // WORD
    output logic [63:0] data,
    output logic [7:0]  err,

    // REGISTER BUS
    input  logic [7:0]  bus_address,
    input  logic        bus_write,
    input  logic        bus_read,
    input  logic [31:0] bus_write_data,
    output logic [31:0] bus_read_data,

    // SLICE CONTROLS
    output logic [35:0] tap_code,           // code0_0 first, tap 4 with six bits
    output logic [6:0]  tap_sign,
    output logic [6:0]  tap_park,
    output logic        full,
    output logic [5:0]  trim_even,
    output logic [5:0]  trim_odd,
    output logic [5:0]  trim_error,
    output logic        converged,
    output logic        stopped,
    output logic [63:0] prbs_pattern
);

  // The divided clock and the synchronised resets keep their names for the timing constraints.
  (* keep *) logic rst312_n, word_rst_n;
  (* keep *) logic word_clk;

  reset_sync fast_reset (.clk(clk312), .rst_n, .sync_rst_n(rst312_n));
  reset_sync word_reset (.clk(word_clk), .rst_n, .sync_rst_n(word_rst_n));

  rx_deserializer deserializer (.clk312, .rst_n(rst312_n), .din, .word_clk, .data, .err);

  rx_logic logic_core (
      .clk(word_clk), .rst_n(word_rst_n), .data, .err,
      .bus_address, .bus_write, .bus_read, .bus_write_data, .bus_read_data,
      .tap_code, .tap_sign, .tap_park, .full, .trim_even, .trim_odd, .trim_error,
      .converged, .stopped, .prbs_pattern);

endmodule
