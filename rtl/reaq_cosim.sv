// Single input and output vector around reaq_logic for d_cosim.

`timescale 1ns / 1ps
`default_nettype none

module reaq_cosim (
  input  wire [11:0] din,   // {clk, rst_n, cclk0, cclk4, d[7:0]}
  output wire [7:0]  dout   // {selb[2:0], sel[2:0], q[1:0]}
);

  reaq_logic logic_top (
    .clk   (din[11]),
    .rst_n (din[10]),
    .cclk0 (din[9]),
    .cclk4 (din[8]),
    .d     (din[7:0]),
    .sel   (dout[4:2]),
    .selb  (dout[7:5]),
    .q     (dout[1:0])
  );

endmodule

`default_nettype wire
