`timescale 1ps/1fs
// tap0 divided by four for the controller.
module ptap_refdiv (
  input  logic tap0,
  output logic clk_ctrl
);

  logic half;

  initial {clk_ctrl, half} = 2'b00;

  always @(posedge tap0) begin
    half <= !half;
    if (half) clk_ctrl <= !clk_ctrl;
  end

endmodule
