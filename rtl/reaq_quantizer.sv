// Phase sampling, code and DAC unit selection of the ring quantizer.

`timescale 1ns / 1ps
`default_nettype none

module reaq_quantizer (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        counter_running,
  input  wire  [1:0] count_a,
  input  wire  [1:0] count_b,
  input  wire  [7:0] d,
  output logic [2:0] sel,
  output logic [2:0] selb,
  output logic [1:0] q
);

  localparam logic [4:0] CODE_OFFSET = 5'd14;

  logic [1:0] sample_a, sample_b;  // Gray
  logic       run_sampled, run;
  logic [4:0] reference;           // P[n-1] + 14
  logic [1:0] pointer;

  logic [1:0] code_of_phase   [32];
  logic [1:0] pointer_of_code [4];
  logic [2:0] select_of_code  [4];

  logic [4:0] reference_next [8];
  logic [1:0] code_next      [8];
  logic [1:0] pointer_next   [8];
  logic [2:0] select_next    [8];
  logic [2:0] state;

  logic [1:0] idle_code, idle_pointer;
  logic [2:0] idle_select;

  // HELPERS
  function automatic logic [1:0] gray_to_binary(input logic [1:0] gray);
    return gray ^ (gray >> 1);
  endfunction

  // Excess is D - 14 modulo 32, so 18 to 31 stand for D below 14.
  function automatic logic [1:0] clamp(input logic [4:0] excess);
    if (excess < 5'd4)       return 2'(excess);
    else if (excess < 5'd18) return 2'd3;
    else                     return 2'd0;
  endfunction

  function automatic logic [1:0] modulo3(input logic [2:0] value);
    return 2'((value >= 3'd3) ? value - 3'd3 : value);
  endfunction

  function automatic logic [2:0] units(input logic [1:0] start, input logic [1:0] code);
    logic [2:0] first;
    logic [5:0] rotated;
    first   = ~(3'b111 << code);
    rotated = {3'b000, first} << start;
    return 3'(rotated) | 3'(rotated >> 3);
  endfunction

  // Each bit becomes the majority of itself and its two ring neighbours, then
  // the state is the last one of the run of ones. One wrong flop moves the
  // state by one at most. A word with several runs gives the OR of their
  // ends and a word with none gives 0.
  function automatic logic [2:0] fine_state(input logic [7:0] word);
    logic [7:0] smooth;
    logic [2:0] found;
    for (int k = 0; k < 8; k++)
      smooth[k] = (word[(k + 7) % 8] & word[k]) | (word[k] & word[(k + 1) % 8])
                | (word[(k + 7) % 8] & word[(k + 1) % 8]);
    found = 3'd0;
    for (int k = 0; k < 8; k++)
      if (smooth[k] && !smooth[(k + 1) % 8])
        found = found | 3'(k);
    return found;
  endfunction

  // SAMPLING REGISTER
  always_ff @(posedge clk) begin
    sample_a <= count_a;
    sample_b <= count_b;
  end

  // RUN SYNCHRONIZER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {run, run_sampled} <= 2'b00;
    else        {run, run_sampled} <= {run_sampled, counter_running};

  // CANDIDATES FROM THE EARLY SIGNALS
  // The counts are sampled on the same rising edge as d, so only the
  // reference and the pointer, held since the last falling edge, are early.
  // The code is formed from them for all 32 phases, and the pointer and
  // selects for all four codes, so the samples and d only pick in the half
  // period.
  always_comb
    for (int p = 0; p < 32; p++)
      code_of_phase[p] = clamp(5'(p) - reference);

  always_comb
    for (int c = 0; c < 4; c++) begin
      pointer_of_code[c] = modulo3({1'b0, pointer} + 3'(c));
      select_of_code[c]  = units(pointer, 2'(c));
    end

  // CANDIDATES FOR EVERY FINE STATE
  always_comb
    for (int s = 0; s < 8; s++) begin
      logic [1:0] count;
      logic [4:0] phase;
      if (s >= 2 && s <= 5) count = gray_to_binary(sample_a);
      else if (s >= 6)      count = gray_to_binary(sample_b);
      else                  count = gray_to_binary(sample_b) + 2'd1;
      phase             = {count, 3'(s)};
      code_next[s]      = code_of_phase[phase];
      reference_next[s] = phase + CODE_OFFSET;
      pointer_next[s]   = pointer_of_code[code_next[s]];
      select_next[s]    = select_of_code[code_next[s]];
    end

  // RESET PATTERN
  // The pointer has no reset, so the units keep alternating between code 1
  // and code 2 while rst_n is low. The unused pointer value 3 and an unknown
  // power-up value take the default branch.
  always_comb
    case (pointer)
      2'd1:    begin idle_code = 2'd2; idle_select = 3'b110; idle_pointer = 2'd0; end
      2'd2:    begin idle_code = 2'd1; idle_select = 3'b100; idle_pointer = 2'd0; end
      default: begin idle_code = 2'd1; idle_select = 3'b001; idle_pointer = 2'd1; end
    endcase

  // LATE SELECTION
  assign state = fine_state(d);

  // FALLING-EDGE REGISTERS
  // selb is a register of its own rather than an inverter after sel. Each
  // select change then moves one rising and one falling register output, so
  // the DAC unit's charge does not depend on the register's rise and fall
  // delays.
  always_ff @(negedge clk) begin
    reference <= reference_next[state];
    if (run) begin
      q       <= code_next[state];
      pointer <= pointer_next[state];
      sel     <= select_next[state];
      selb    <= ~select_next[state];
    end else begin
      q       <= idle_code;
      pointer <= idle_pointer;
      sel     <= idle_select;
      selb    <= ~idle_select;
    end
  end

endmodule

`default_nettype wire
