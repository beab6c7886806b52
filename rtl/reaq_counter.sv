// Gray count of ring cycles with a shadow copy taken half a cycle later.

`timescale 1ns / 1ps
`default_nettype none

module reaq_counter (
  input  wire        cclk0,
  input  wire        cclk4,
  input  wire        rst_n,
  output logic [1:0] count_a,  // Gray, counts ph0 rising edges
  output logic [1:0] count_b,  // Gray, count_a at the last ph4 rising edge
  output logic       running
);

  // RESET RELEASE ON PH4
  // The counter leaves reset on a ph4 edge, so the first ph0 edge after it
  // counts A to 1 before any read of B + 1. A release in states 0 or 1 would
  // otherwise make the phase jump by 8. A single flop is enough because the
  // release happens once per reset and running has half a ring cycle to
  // settle before the next ph0 edge.
  always_ff @(posedge cclk4 or negedge rst_n)
    if (!rst_n) running <= 1'b0;
    else        running <= 1'b1;

  // COUNTER
  always_ff @(posedge cclk0 or negedge running)
    if (!running) count_a <= 2'b00;
    else          count_a <= {count_a[0], ~count_a[1]};

  // SHADOW
  always_ff @(posedge cclk4 or negedge running)
    if (!running) count_b <= 2'b00;
    else          count_b <= count_a;

endmodule

`default_nettype wire
