// husvec calibration search

module husvec_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done
);

  logic [1:0] sync;
  logic [4:0] trial;

  // synchronise enable on the falling edge
  always_ff @(negedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  // decide one bit per falling edge, MSB first
  // cmp high means the Q amplitude is below I, so the trial bit is kept.
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      code  <= 5'd16;
      trial <= 5'b10000;
      done  <= 1'b0;
    end else if (sync[1] && !done) begin
      code  <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

endmodule
