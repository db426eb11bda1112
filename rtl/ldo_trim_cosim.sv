// -----------------------------------------------------------------------------
// ldo_trim_cosim.sv  trim logic with vector ports for d_cosim
// -----------------------------------------------------------------------------

// Unit and precision must be equal, because the ivlng shim counts simulator
// ticks in the time unit.
`timescale 1ns / 1ns

module ldo_trim_cosim (
  input  logic [9:0] din,
  output logic [6:0] dout
);

  ldo_trim trim (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .ovr      (din[3]),
    .ovr_code (din[8:4]),
    .cmp      (din[9]),
    .code     (dout[4:0]),
    .done     (dout[5]),
    .strobe   (dout[6])
  );

endmodule
