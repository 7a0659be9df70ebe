// calibration logic for d_cosim
`timescale 1ns / 1ps

module husvec_cal_cosim (
  input  logic [2:0] din,
  output logic [5:0] dout
);

  logic [4:0] code;

  husvec_cal logic_core (
    .clk  (din[0]),
    .en   (din[1]),
    .cmp  (din[2]),
    .code (code),
    .done (dout[5])
  );

  // The MSB crosses inverted, and its drive inverts it back. d_cosim outputs are low at the
  // operating point, so the analog side then starts at code 16, the state with en low.
  assign dout[4]   = ~code[4];
  assign dout[3:0] = code[3:0];

endmodule
