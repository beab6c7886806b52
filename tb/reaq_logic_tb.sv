`timescale 1ns / 10fs
`default_nettype none

module reaq_logic_tb;

  // TIMING
  // Time is kept in 10 fs ticks. Clock events fall on whole picoseconds, ring
  // edges half a picosecond after one and reset events a quarter after, so no
  // two of them coincide and the result never rests on Icarus's event order.
  localparam longint TICKS_PER_PS = 100;
  localparam longint TICKS_PER_NS = 100000;
  localparam longint PERIOD       = 10 * TICKS_PER_NS;
  localparam longint SETTLE       = 1 * TICKS_PER_NS;  // d after the rising edge
  localparam longint FALL         = 5 * TICKS_PER_NS;
  localparam longint CHECK        = 9 * TICKS_PER_NS;
  localparam longint RING_GRID    = 50;                // ticks after a whole picosecond
  localparam longint RESET_GRID   = 25;
  localparam real    PERIOD_PS    = 10000.0;
  localparam real    MAX_ADVANCE  = 31.0;              // 387.5 MHz
  localparam real    CLEARANCE_PS = 2.0;               // least gap from a clock edge to a ring edge
  localparam real    NEAR         = 0.05;              // of a step, for the edge coverage
  localparam int     MAX_EDGES    = 40;
  localparam int     SHOWN        = 200;               // failures printed in full
  localparam int     LONG_HOLD    = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] phases;
  logic [7:0] d;
  wire  [2:0] sel;
  wire  [2:0] selb;
  wire  [1:0] q;

  reaq_logic dut (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .cclk0 (phases[0]),
    .cclk4 (phases[4]),
    .sel   (sel),
    .selb  (selb),
    .q     (q)
  );

  integer seed = 7;
  longint now_tick = 0;
  int     failures = 0;
  int     checked = 0;
  int     planned = 0;
  int     known_checks = 0;

  // RING
  // phase is the ideal ring phase in steps at the present clock edge and steps
  // the number of ring edges driven so far, so floor(phase) equals steps there.
  real    phase = 0.5;
  longint steps = 0;
  real    advance = 0.0;

  // SAMPLING SKEW
  // The SAFFs can see the ring up to two steps away from the phase at which
  // the sampling register reads the counter, which the A/B table must absorb.
  // skew moves the SAFF decision by that many steps and is 0 unless set.
  real    skew = 0.0;
  int     skew_index = 0;
  localparam int SKEWS = 7;
  real    skew_steps [SKEWS] = '{0.0, -1.8, -1.2, -0.6, 0.6, 1.2, 1.8};

  // REFERENCE MODEL
  bit     started = 0;             // counter running, from the first ph4 rise after release
  longint start_tick = 0;
  longint start_edge = 0;          // ring edge that started the counter
  longint sampled_steps = 0;       // ring edges up to the SAFF decision
  int     ring_cycles = 0;         // C, whole ring cycles since the counter started
  longint edge_tick = 0;           // present rising edge
  longint previous_edge_tick = -1;
  logic [7:0] word = 8'h00;        // SAFF decisions at the present edge
  int     fine = 0;
  int     present_phase = -1;      // P, or -1 when the counter was not running
  int     previous_phase = -1;
  int     pointer = 0;             // an unknown power-up pointer behaves as 0
  bit     expect_running = 0;
  int     expected_advance = -1;
  int     expected_code = 0;
  logic [2:0] expected_select = 3'b000;

  // COVERAGE
  int state_hits [8];
  int skew_state_hits [SKEWS][8];
  int near_before [8];             // clock edge just before ring edge k
  int near_after [8];              // clock edge just after ring edge k
  int release_hits [8];
  int advance_hits [32];
  int code_hits [4];
  int code_run = 0;
  int last_code = -1;
  int longest_zero = 0;
  int longest_three = 0;

  // HELPERS
  function automatic logic [7:0] johnson(input longint state);
    logic [7:0] value;
    for (int k = 0; k < 8; k++)
      value[k] = ((state - k) % 8 + 8) % 8 < 4;
    return value;
  endfunction

  // The state follows from d0 and the number of ones in d[3:0], and d[7:4]
  // must be the complement. Anything else is reported as -1.
  function automatic int decode(input logic [7:0] value);
    int ones;
    if ($isunknown(value) || value[7:4] !== ~value[3:0]) return -1;
    ones = value[0] + value[1] + value[2] + value[3];
    if (value[0]) begin
      if (value[3:0] != (1 << ones) - 1) return -1;
      return ones - 1;
    end
    if (value[3:0] != ((15 << (4 - ones)) & 15)) return -1;
    return 7 - ones;
  endfunction

  function automatic logic [2:0] dwa_units(input int start, input int code);
    logic [2:0] units = 3'b000;
    for (int unit = 0; unit < code; unit++)
      units[(start + unit) % 3] = 1'b1;
    return units;
  endfunction

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  // Moves a clock-edge phase at least CLEARANCE_PS away from the nearest ring edge.
  function automatic real clear_of_edges(input real target, input real step_advance);
    real step_ps, margin, part;
    if (step_advance <= 0.0) return target;
    step_ps = PERIOD_PS / step_advance;
    margin  = (CLEARANCE_PS + 1.0) / step_ps;
    part    = fraction(target);
    if (part < margin) return $floor(target) + margin;
    if (part > 1.0 - margin) return $floor(target) + 1.0 - margin;
    return target;
  endfunction

  function automatic real random_unit();
    return ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL %0.3f ns %s", now_tick / 100000.0, what);
  endtask

  task automatic wait_until(input longint tick);
    if (tick < now_tick) begin
      fail($sformatf("bench: an event at %0d ticks is behind the time", tick));
      return;
    end
    #((tick - now_tick) / 100000.0);
    now_tick = tick;
  endtask

  // EVENTS
  task automatic ring_edge(input longint count);
    steps  = count;
    phases = johnson(count);
    if (count % 8 == 4 && rst_n === 1'b1 && !started) begin
      started    = 1;
      start_tick = now_tick;
      start_edge = count;
    end
  endtask

  task automatic rising_edge();
    real sampled;
    clk = 1'b1;
    previous_edge_tick = edge_tick;
    edge_tick = now_tick;
    if (phases !== johnson(longint'($floor(phase))))
      fail($sformatf("bench: ring phases %b do not match the phase %0.4f", phases, phase));

    // SAFF decision
    sampled = phase + skew;
    sampled_steps = longint'($floor(sampled));
    word = (skew == 0.0) ? phases : johnson(sampled_steps);
    fine = decode(word);
    if (fine < 0 || fine != (sampled_steps % 8 + 8) % 8)
      fail($sformatf("bench: SAFF word %b is not the state at phase %0.4f", word, sampled));

    // P = 8 C + s from the ring cycle in which the counter started
    previous_phase = present_phase;
    present_phase  = -1;
    if (started) begin
      if (sampled_steps - start_edge + 4 < 0)
        fail("bench: SAFF decision from before the counter started");
      ring_cycles   = (sampled_steps - start_edge + 4) / 8;
      present_phase = (8 * ring_cycles + fine) % 32;
    end

    if (started) begin
      state_hits[fine]++;
      skew_state_hits[skew_index][fine]++;
      if (fraction(sampled) < NEAR)       near_after[sampled_steps % 8]++;
      if (fraction(sampled) > 1.0 - NEAR) near_before[(sampled_steps + 1) % 8]++;
    end
  endtask

  task automatic falling_edge();
    clk = 1'b0;
    expect_running = started && rst_n === 1'b1 && start_tick < previous_edge_tick;
    if (expect_running) begin
      if (previous_phase < 0 || present_phase < 0) begin
        fail("bench: a code is expected from a phase read before the counter ran");
        expected_advance = 0;
      end else
        expected_advance = ((present_phase - previous_phase) % 32 + 32) % 32;
      expected_code = expected_advance - 14;
      if (expected_code < 0) expected_code = 0;
      if (expected_code > 3) expected_code = 3;
      advance_hits[expected_advance]++;
      code_hits[expected_code]++;
    end else begin
      // Reset pattern: DWA with codes 1 and 2 alternating, so the units carry
      // their mean current while rst_n is low.
      expected_advance = -1;
      expected_code = (pointer == 1) ? 2 : 1;
    end
    expected_select = dwa_units(pointer, expected_code);
    pointer = (pointer + expected_code) % 3;

    if (expect_running && expected_code == last_code) code_run++;
    else code_run = 1;
    last_code = expect_running ? expected_code : -1;
    if (last_code == 0 && code_run > longest_zero)  longest_zero = code_run;
    if (last_code == 3 && code_run > longest_three) longest_three = code_run;
  endtask

  task automatic output_check();
    checked++;
    if (q !== 2'(expected_code) || sel !== expected_select || selb !== ~expected_select)
      fail($sformatf("rst_n %b d %b s %0d C %0d P %0d previous P %0d D %0d running %0b advance %0.4f skew %0.1f: expected q %0d sel %b, got q %b sel %b selb %b",
                     rst_n, word, fine, ring_cycles, present_phase, previous_phase,
                     expected_advance, expect_running, advance, skew, expected_code,
                     expected_select, q, sel, selb));
  endtask

  // ONE CLOCK CYCLE
  // The ring moves from phase to target over the cycle at a constant rate. A
  // release is placed at position (0 to 1) inside the first occurrence of the
  // fine state release_state, and an assertion at assert_ps after the edge.
  task automatic cycle_to(input real target, input int release_state,
                          input real release_position, input int assert_ps);
    longint start, ring_ticks [MAX_EDGES], release_tick, assert_tick, next_ring, next_fixed;
    longint last_edge;
    int     edge_count, ring_index, fixed_index;
    longint fixed_ticks [3];
    real    gap_ps;

    planned++;
    start = now_tick;
    if (start % PERIOD != 0) fail("bench: a cycle starts off the clock grid");
    advance = target - phase;
    if (advance < 0.0 || advance > MAX_ADVANCE) begin
      fail($sformatf("bench: advance %0.4f outside 0 to %0.1f steps", advance, MAX_ADVANCE));
      advance = 16.5;
      target  = phase + advance;
    end

    if (advance > 0.0) begin
      gap_ps = fraction(target) * PERIOD_PS / advance;
      if (gap_ps < CLEARANCE_PS || PERIOD_PS / advance - gap_ps < CLEARANCE_PS) begin
        fail($sformatf("bench: next clock edge %0.2f ps from a ring edge", gap_ps));
        target  = clear_of_edges(target, advance);
        advance = target - phase;
      end
    end

    rising_edge();

    // ring edges in this cycle
    last_edge  = longint'($floor(target));
    edge_count = 0;
    for (longint count = steps + 1; count <= last_edge; count++) begin
      if (edge_count == MAX_EDGES) begin
        fail("bench: too many ring edges in one cycle");
        break;
      end
      ring_ticks[edge_count] = start + longint'($floor((count - phase) / advance * PERIOD_PS))
                               * TICKS_PER_PS + RING_GRID;
      edge_count++;
    end

    // reset events
    release_tick = -1;
    if (release_state >= 0) begin
      for (int index = 0; index + 1 < edge_count; index++)
        if ((steps + 1 + index) % 8 == release_state) begin
          release_tick = ring_ticks[index] + longint'(release_position
                         * (ring_ticks[index + 1] - ring_ticks[index]) / TICKS_PER_PS)
                         * TICKS_PER_PS - RING_GRID + RESET_GRID;
          if (release_tick <= ring_ticks[index]) release_tick += TICKS_PER_PS;
          break;
        end
      if (release_tick < 0) fail($sformatf("bench: no room to release in state %0d", release_state));
    end
    assert_tick = (assert_ps >= 0) ? start + assert_ps * TICKS_PER_PS + RESET_GRID : -1;

    // merged event list
    fixed_ticks[0] = start + SETTLE;
    fixed_ticks[1] = start + FALL;
    fixed_ticks[2] = start + CHECK;
    ring_index  = 0;
    fixed_index = 0;
    while (ring_index < edge_count || fixed_index < 3 || release_tick >= 0 || assert_tick >= 0) begin
      next_ring  = (ring_index < edge_count) ? ring_ticks[ring_index] : start + 2 * PERIOD;
      next_fixed = (fixed_index < 3) ? fixed_ticks[fixed_index] : start + 2 * PERIOD;
      if (assert_tick >= 0 && assert_tick < next_ring && assert_tick < next_fixed
          && (release_tick < 0 || assert_tick < release_tick)) begin
        wait_until(assert_tick);
        rst_n   = 1'b0;
        started = 0;
        assert_tick = -1;
      end else if (release_tick >= 0 && release_tick < next_ring && release_tick < next_fixed) begin
        wait_until(release_tick);
        rst_n = 1'b1;
        release_hits[steps % 8]++;
        release_tick = -1;
      end else if (next_ring < next_fixed) begin
        wait_until(next_ring);
        ring_edge(steps + 1);
        ring_index++;
      end else begin
        wait_until(next_fixed);
        case (fixed_index)
          0: d = word;
          1: falling_edge();
          2: output_check();
        endcase
        fixed_index++;
      end
    end

    wait_until(start + PERIOD);
    phase = target;
    if (steps != longint'($floor(phase))) fail("bench: ring edges and phase disagree");
  endtask

  // STIMULUS
  task automatic cycle(input real step_advance);
    cycle_to(clear_of_edges(phase + step_advance, step_advance), -1, 0.0, -1);
  endtask

  task automatic run(input real step_advance, input int cycles);
    for (int n = 0; n < cycles; n++) cycle(step_advance);
  endtask

  // Integer advances from the middle of a step give D = advance every cycle,
  // so the code is known without the model, and DWA must give each unit
  // exactly the code over every three cycles. The code registered in a cycle
  // comes from the advance over the cycle before, so the first is skipped.
  task automatic hold(input int step_advance, input int cycles);
    int         code;
    logic [2:0] history [3];
    int         counts [3];
    code = step_advance - 14;
    if (code < 0) code = 0;
    if (code > 3) code = 3;
    cycle_to($floor(phase + 16.0) + 0.5, -1, 0.0, -1);
    for (int n = 0; n < cycles; n++) begin
      cycle_to(phase + step_advance, -1, 0.0, -1);
      if (n == 0) continue;
      history[n % 3] = sel;
      known_checks++;
      if (q !== 2'(code)) fail($sformatf("known answer: advance %0d held, q %b, not %0d", step_advance, q, code));
      if (n >= 3) begin
        for (int unit = 0; unit < 3; unit++)
          counts[unit] = history[0][unit] + history[1][unit] + history[2][unit];
        known_checks++;
        if (counts[0] != code || counts[1] != code || counts[2] != code)
          fail($sformatf("known answer: advance %0d held, units used %0d %0d %0d times in three cycles, not %0d",
                         step_advance, counts[0], counts[1], counts[2], code));
      end
    end
  endtask

  // Lands the next clock edge offset steps before (early) or after ring edge k,
  // the start of fine state k, from an advance close to step_advance. An
  // offset below the clearance is raised to it.
  task automatic land_near(input int k, input bit early, input real offset, input real step_advance);
    real boundary, target, least;
    boundary = $floor(phase + skew + step_advance) - skew;
    while ((longint'($floor(boundary + skew + 0.5)) % 8 + 8) % 8 != k) boundary -= 1.0;
    if (boundary - phase + 4.0 < step_advance) boundary += 8.0;
    if (boundary - phase > MAX_ADVANCE) boundary -= 8.0;
    least = (CLEARANCE_PS + 1.0) * step_advance / PERIOD_PS;
    if (offset < least) offset = least;
    target = early ? boundary - offset : boundary + offset;
    cycle_to(clear_of_edges(target, target - phase), -1, 0.0, -1);
  endtask

  task automatic reset_and_release(input int state, input real position, input real step_advance,
                                   input int low_cycles);
    cycle_to(clear_of_edges(phase + step_advance, step_advance), -1, 0.0, 1000 + random_below(8000));
    for (int n = 1; n < low_cycles; n++) cycle(step_advance);
    cycle_to(clear_of_edges(phase + step_advance, step_advance), state, position, -1);
    run(step_advance, 3);
    for (int n = 0; n < 12; n++) cycle(step_advance + 2.0 * random_unit() - 1.0);
  endtask

  // COVERAGE REPORT
  task automatic require(input bit covered, input string what);
    if (!covered) fail({"coverage: ", what});
  endtask

  task automatic coverage_report();
    $write("states sampled   ");
    foreach (state_hits[k]) $write(" %0d", state_hits[k]);
    $write("\nedges just before");
    foreach (near_before[k]) $write(" %0d", near_before[k]);
    $write("\nedges just after ");
    foreach (near_after[k]) $write(" %0d", near_after[k]);
    $write("\nreleases by state");
    foreach (release_hits[k]) $write(" %0d", release_hits[k]);
    $write("\nadvances         ");
    foreach (advance_hits[k]) $write(" %0d", advance_hits[k]);
    $write("\ncodes            ");
    foreach (code_hits[k]) $write(" %0d", code_hits[k]);
    $write("\n");
    $display("longest code 0 run %0d, code 3 run %0d", longest_zero, longest_three);
    for (int index = 0; index < SKEWS; index++) begin
      $write("skew %4.1f states  ", skew_steps[index]);
      for (int k = 0; k < 8; k++) begin
        $write(" %0d", skew_state_hits[index][k]);
        require(skew_state_hits[index][k] > 0,
                $sformatf("no clock edge in fine state %0d at skew %0.1f", k, skew_steps[index]));
      end
      $write("\n");
    end
    for (int k = 0; k < 8; k++) begin
      require(state_hits[k] > 0,   $sformatf("no clock edge in fine state %0d", k));
      require(near_before[k] > 0, $sformatf("no clock edge just before ring edge %0d", k));
      require(near_after[k] > 0,  $sformatf("no clock edge just after ring edge %0d", k));
      require(release_hits[k] > 0, $sformatf("no release in fine state %0d", k));
    end
    for (int value = 0; value < 32; value++)
      require(advance_hits[value] > 0, $sformatf("advance %0d never seen", value));
    require(longest_zero >= LONG_HOLD,  "code 0 never held");
    require(longest_three >= LONG_HOLD, "code 3 never held");
  endtask

  // SEQUENCE
  initial begin
    phases = johnson(steps);
    d = phases;

    // power-up and first release
    run(16.3, 6);
    cycle_to(clear_of_edges(phase + 16.3, 16.3), 5, 0.5, -1);
    run(16.3, 10);

    // sweeps over the counter range, down to a stopped ring and back
    for (int step = 620; step >= 0; step--) cycle(0.05 * step);
    run(0.0, 5);
    for (int step = 0; step <= 620; step++) cycle(0.05 * step);
    run(31.0, 20);

    // clock edge at each fine state and close to every ring edge
    for (int k = 0; k < 8; k++)
      for (int side = 0; side < 2; side++)
        for (int speed = 0; speed < 4; speed++)
          for (int size = 0; size < 4; size++) begin
            real step_advance, offset;
            step_advance = (speed == 0) ? 14.2 : (speed == 1) ? 17.9 : (speed == 2) ? 24.6 : 30.7;
            offset = (size == 0) ? 0.0 : (size == 1) ? 0.01 : (size == 2) ? 0.04 : 0.3;
            land_near(k, side == 0, offset, step_advance);
            run(step_advance, 2);
          end

    // codes held, clipped and rotating
    for (int a = 0; a <= 31; a++) hold(a, 10);
    hold(11, 40);
    hold(13, 40);
    hold(19, 40);
    hold(31, 40);
    run(9.7, 30);
    run(25.2, 30);

    // release in every fine state, early, in the middle and late in the state
    for (int state = 0; state < 8; state++)
      for (int place = 0; place < 3; place++)
        for (int speed = 0; speed < 3; speed++)
          reset_and_release(state, (place == 0) ? 0.05 : (place == 1) ? 0.5 : 0.95,
                            (speed == 0) ? 10.4 : (speed == 1) ? 16.8 : 29.3, 2 + random_below(4));

    // random ring, with an occasional reset
    for (int n = 0; n < 6000; n++) begin
      real step_advance;
      if (n % 700 == 350)
        reset_and_release(random_below(8), random_unit(), 9.0 + 20.0 * random_unit(), 2 + random_below(4));
      step_advance = (random_below(4) == 0) ? 31.0 * random_unit() : 12.0 + 8.0 * random_unit();
      cycle_to(clear_of_edges(phase + step_advance, step_advance), -1, 0.0, -1);
    end

    // counter read against a skewed SAFF decision
    for (int index = 1; index < SKEWS; index++) begin
      skew = skew_steps[index];
      skew_index = index;
      for (int k = 0; k < 8; k++)
        for (int side = 0; side < 2; side++)
          for (int speed = 0; speed < 2; speed++) begin
            real step_advance;
            step_advance = (speed == 0) ? 15.1 : 28.9;
            land_near(k, side == 0, 0.0, step_advance);
            run(step_advance, 2);
            land_near(k, side == 0, 0.3, step_advance);
            run(step_advance, 2);
          end
      reset_and_release(random_below(8), random_unit(), 9.0 + 20.0 * random_unit(), 2 + random_below(4));
      for (int n = 0; n < 300; n++) cycle((random_below(4) == 0) ? 31.0 * random_unit() : 12.0 + 8.0 * random_unit());
    end
    skew = 0.0;
    skew_index = 0;

    // SUMMARY
    coverage_report();
    if (checked == 0 || checked != planned)
      fail($sformatf("bench: %0d cycles checked of %0d planned", checked, planned));
    $display("known_checks = %0d", known_checks);
    $display("checked_cycles = %0d", checked);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "logic bench failed");
    $finish;
  end

endmodule

`default_nettype wire
