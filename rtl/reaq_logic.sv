// Ring quantizer logic: counter, phase decoder and DAC unit selection.

`timescale 1ns / 1ps
`default_nettype none

module reaq_logic (
  input  wire       clk,    // clko of the sampler
  input  wire       rst_n,
  input  wire [7:0] d,
  input  wire       cclk0,
  input  wire       cclk4,
  output wire [2:0] sel,
  output wire [2:0] selb,   // complement of sel, from a register of its own
  output wire [1:0] q
);

  wire [1:0] count_a, count_b;

  // counter_running clears the counter and is also synchronized into the
  // clk domain, which lint reports as a mixed net.
  /* verilator lint_off SYNCASYNCNET */
  wire       counter_running;
  /* verilator lint_on SYNCASYNCNET */

  reaq_counter counter (
    .cclk0   (cclk0),
    .cclk4   (cclk4),
    .rst_n   (rst_n),
    .count_a (count_a),
    .count_b (count_b),
    .running (counter_running)
  );

  reaq_quantizer quantizer (
    .clk             (clk),
    .rst_n           (rst_n),
    .counter_running (counter_running),
    .count_a         (count_a),
    .count_b         (count_b),
    .d               (d),
    .sel             (sel),
    .selb            (selb),
    .q               (q)
  );

endmodule

`default_nettype wire
