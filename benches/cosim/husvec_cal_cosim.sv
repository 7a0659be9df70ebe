// calibration logic for d_cosim
`timescale 1ns / 1ps

module husvec_cal_cosim (
  input  logic [2:0] din,
  output logic [5:0] dout
);

  husvec_cal logic_core (
    .clk  (din[0]),
    .en   (din[1]),
    .cmp  (din[2]),
    .code (dout[4:0]),
    .done (dout[5])
  );

endmodule
