// ============================================================================
// gyre_ctrl_cosim.v       d_cosim wrapper of the controller
// ============================================================================

// vlnggen reorders separate ports by width, and its shim mishandles vectors
// wider than 32 bits. The controller therefore reaches ngspice through one
// input vector and three output vectors of at most 32 bits, in the order
// that spice/controller.tcl writes out.
module gyre_ctrl_cosim (
  input  wire [11:0] pins_in,
  output wire [31:0] array_low,
  output wire [31:0] array_high,
  output wire [5:0]  code_out
);

  gyre_ctrl core (
    .clk       (pins_in[0]),
    .por_n     (pins_in[10]),
    .en        (pins_in[1]),
    .test      (pins_in[2]),
    .more      (pins_in[3]),
    .allow     (pins_in[11]),
    .code_in   (pins_in[9:4]),
    .therm     ({array_high[30:0], array_low}),
    .assist_en (array_high[31]),
    .code_out  (code_out)
  );

endmodule
