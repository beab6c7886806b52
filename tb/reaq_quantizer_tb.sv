`timescale 1ns / 1ps
`default_nettype none

module reaq_quantizer_tb;

  localparam int RESET_CYCLES  = 12;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SECOND_CYCLES = 1000;
  localparam int STEADY_CYCLES = 9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       counter_running = 1'b0;
  logic [1:0] count_a = 2'b00;
  logic [1:0] count_b = 2'b00;
  logic [7:0] d = 8'h00;
  wire  [2:0] sel;
  wire  [2:0] selb;
  wire  [1:0] q;

  reaq_quantizer dut (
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

  integer seed = 1;
  int     passed = 0;
  int     failed = 0;

  // REFERENCE STATE
  int phase = 5;              // ring phase in states, modulo 32
  int decoded = 0;            // phase that the decoder should read
  int previous = 0;
  bit previous_valid = 0;
  int pointer = -1;           // -1 until the first reset pattern
  bit run_sampled = 0;
  bit run = 0;
  int bubble_percent = 0;

  // HELPERS
  function automatic int random_below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  function automatic logic [1:0] gray(int value);
    value = value & 3;
    return 2'(value ^ (value >> 1));
  endfunction

  function automatic logic [7:0] johnson(int state);
    logic [7:0] word;
    for (int k = 0; k < 8; k++)
      word[k] = ((state - k + 16) % 8) < 4;
    return word;
  endfunction

  // Bubble rule, written apart from the design: a bit takes the value held by
  // at least two of itself and its two neighbours, then the state is the end
  // of a run of ones (several ends are ORed, none gives 0).
  function automatic int decode(logic [7:0] word);
    int votes, ends;
    logic [7:0] smooth;
    for (int k = 0; k < 8; k++) begin
      votes = word[(k + 7) % 8] + word[k] + word[(k + 1) % 8];
      smooth[k] = votes >= 2;
    end
    ends = 0;
    for (int k = 0; k < 8; k++)
      if (smooth[k] == 1'b1 && smooth[(k + 1) % 8] == 1'b0)
        ends = ends | k;
    return ends;
  endfunction

  function automatic int wrapped_distance(int a, int b);
    int difference;
    difference = (a - b + 8) % 8;
    return (difference > 4) ? 8 - difference : difference;
  endfunction

  task automatic record(bit ok, string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20)
        $display("FAIL %0t ns %s q=%b sel=%b selb=%b", $time, what, q, sel, selb);
    end
  endtask

  // ONE CLOCK
  // Counts are driven 2 ns before the rising edge, d 1 ns after it, and the
  // outputs are checked 2 ns after the falling edge. The action moves
  // counter_running (and rst_n) before the rising edge, between the edges or
  // after the falling edge.
  typedef enum {NONE, START_EARLY, START_MIDDLE, START_LATE, STOP_MIDDLE} action_t;

  task automatic clock_cycle(input int advance, input action_t action = NONE);
    int         state, count, code, delta, error_bit, found;
    bit         counter_valid;
    logic [7:0] word;
    logic [2:0] expected_select;

    if (action == START_EARLY) counter_running = 1'b1;
    counter_valid = counter_running;
    phase = (phase + advance) % 32;
    state = phase % 8;
    count = phase / 8;

    // registers, random only where the ring may be switching them
    if (counter_valid) begin
      count_a = (state == 7 || state == 0) ? 2'(random_below(4)) : gray(count);
      if (state == 3 || state == 4) count_b = 2'(random_below(4));
      else if (state <= 2)          count_b = gray(count - 1);
      else                          count_b = gray(count);
    end else begin
      count_a = 2'b00;
      count_b = 2'b00;
    end

    // Johnson word with at most one wrong flop
    word = johnson(state);
    if (random_below(100) < bubble_percent) begin
      error_bit = random_below(8);
      word[error_bit] = ~word[error_bit];
    end
    found = decode(word);
    if (wrapped_distance(found, state) > 1) begin
      $display("FAIL bubble rule reads %b as state %0d, not %0d", word, found, state);
      failed++;
    end
    delta = (found - state + 12) % 8 - 4;

    #2 clk = 1'b1;
    {run, run_sampled} = {run_sampled, counter_running};
    #1 d = word;
    #1.5;
    case (action)
      START_MIDDLE: counter_running = 1'b1;
      STOP_MIDDLE: begin
        rst_n = 1'b0;
        counter_running = 1'b0;
        {run, run_sampled} = 2'b00;
      end
      default: ;
    endcase
    #2.5 clk = 1'b0;
    #2;

    // expected outputs
    decoded = (phase + delta + 32) % 32;
    if (run) begin
      if (!previous_valid) begin
        $display("FAIL reference expects a code from a phase read before the counter ran");
        failed++;
      end
      code = (decoded - previous + 32) % 32 - 14;
      if (code < 0) code = 0;
      if (code > 3) code = 3;
      expected_select = 3'b000;
      for (int unit = 0; unit < code; unit++)
        expected_select[(pointer + unit) % 3] = 1'b1;
      pointer = (pointer + code) % 3;
    end else begin
      code = (pointer == 1) ? 2 : 1;
      expected_select = (pointer == 1) ? 3'b110 : (pointer == 2) ? 3'b100 : 3'b001;
      pointer = (pointer == 1 || pointer == 2) ? 0 : 1;
    end
    record(q === 2'(code) && sel === expected_select && selb === ~expected_select,
           $sformatf("expected q=%0d sel=%b", code, expected_select));

    previous = decoded;
    previous_valid = counter_valid;
    #1;
    if (action == START_LATE) counter_running = 1'b1;
  endtask

  // KNOWN ANSWERS
  // Constant advances must give these codes whatever the reference says, and
  // DWA must spread every three codes evenly over the units.
  task automatic steady(input int advance, input int code);
    int         counts [3];
    logic [2:0] history [STEADY_CYCLES];
    for (int n = 0; n < STEADY_CYCLES; n++) begin
      clock_cycle(advance);
      history[n] = sel;
      record(q === 2'(code), $sformatf("advance %0d gives code %0d", advance, code));
    end
    for (int n = 2; n < STEADY_CYCLES; n++) begin
      for (int unit = 0; unit < 3; unit++)
        counts[unit] = history[n][unit] + history[n - 1][unit] + history[n - 2][unit];
      record(counts[0] == code && counts[1] == code && counts[2] == code,
             $sformatf("rotation at code %0d", code));
    end
  endtask

  task automatic random_cycles(input int cycles);
    for (int n = 0; n < cycles; n++)
      clock_cycle((random_below(4) == 0) ? random_below(32) : 12 + random_below(8));
  endtask

  // SEQUENCE
  // After each start the ring runs at code 3, which the reset pattern never
  // shows, so a selection that starts a clock early or late fails.
  task automatic restart(input action_t start);
    bubble_percent = 0;
    clock_cycle(15, STOP_MIDDLE);
    for (int n = 1; n < RESET_CYCLES; n++) clock_cycle(15 + random_below(3));
    rst_n = 1'b1;
    clock_cycle(17, start);
    for (int n = 0; n < 4; n++) clock_cycle(17);
    bubble_percent = 30;
    random_cycles(SECOND_CYCLES);
  endtask

  localparam int STEADY_RUNS = 7;
  localparam int PLANNED = 3 * RESET_CYCLES + 16
                         + STEADY_RUNS * (3 * STEADY_CYCLES - 2)
                         + RANDOM_CYCLES + 2 * SECOND_CYCLES;

  initial begin
    for (int n = 0; n < RESET_CYCLES; n++) clock_cycle(15 + random_below(3));
    rst_n = 1'b1;
    clock_cycle(17);
    clock_cycle(17, START_EARLY);
    for (int n = 0; n < 4; n++) clock_cycle(17);

    steady(14, 0);
    steady(15, 1);
    steady(16, 2);
    steady(17, 3);
    steady(31, 3);
    steady(13, 0);
    steady(0, 0);

    bubble_percent = 30;
    random_cycles(RANDOM_CYCLES);

    restart(START_MIDDLE);
    restart(START_LATE);

    if (passed + failed != PLANNED) begin
      $display("FAIL %0d checks ran, %0d planned", passed + failed, PLANNED);
      failed++;
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "quantizer bench failed");
    $finish;
  end

endmodule

`default_nettype wire
