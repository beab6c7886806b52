`timescale 1ns / 10fs
`default_nettype none

module reaq_reset_tb;

  // RESET RULE
  // rst_n is low from power-up until at least the RESET_CYCLES-th rising clock
  // edge, with the ring running. Every output bit must be 0 or 1 from the first
  // falling clock edge to the end, through the reset pattern, each release and
  // each later reset.
  localparam int RESET_CYCLES = 2;
  localparam int RINGS        = 4;
  localparam int DUTS         = 8 * RINGS;
  localparam int ROUNDS       = 4;
  localparam int CYCLES       = 400;
  localparam int OUTPUT_BITS  = 8;
  localparam int SHOWN        = 50;

  // Ring edges fall half a picosecond and reset events a quarter of one off
  // the whole picoseconds of the clock, so no two events share a time step.
  localparam real RING_OFFSET  = 0.0005;
  localparam real RESET_OFFSET = 0.00025;

  logic                  clk = 1'b0;
  logic [8*RINGS-1:0]    phases;
  logic [8*RINGS-1:0]    d = 'x;      // SAFF latches power up unknown
  logic [DUTS-1:0]       rst_n = '0;
  wire  [3*DUTS-1:0]     sel;
  wire  [3*DUTS-1:0]     selb;
  wire  [2*DUTS-1:0]     q;

  int     unknown = 0;
  int     checks = 0;
  int     changes = 0;
  int     releases [DUTS];
  bit     checking = 0;

  function automatic logic [7:0] johnson(input int state);
    logic [7:0] value;
    for (int k = 0; k < 8; k++)
      value[k] = ((state - k) % 8 + 8) % 8 < 4;
    return value;
  endfunction

  function automatic int step_ps(input int ring);
    case (ring)
      0:       return 1250;  // 100 MHz
      1:       return 714;   // 175 MHz
      2:       return 500;   // 250 MHz
      default: return 323;   // 387 MHz
    endcase
  endfunction

  // CLOCK AND SAFFS
  initial begin
    forever begin
      #5 clk = 1'b1;
      #1 d = phases;
      #4 clk = 1'b0;
    end
  end

  // RINGS AND DUTS
  for (genvar ring = 0; ring < RINGS; ring++) begin : rings
    int state = 3 * ring;

    initial begin
      phases[8*ring +: 8] = johnson(state);
      #(RING_OFFSET + 0.1 * ring);
      forever begin
        #(step_ps(ring) / 1000.0);
        state = (state + 1) % 8;
        phases[8*ring +: 8] = johnson(state);
      end
    end

    for (genvar slot = 0; slot < 8; slot++) begin : slots
      localparam int INDEX = 8 * ring + slot;

      reaq_logic dut (
        .clk   (clk),
        .rst_n (rst_n[INDEX]),
        .d     (d[8*ring +: 8]),
        .cclk0 (phases[8*ring]),
        .cclk4 (phases[8*ring + 4]),
        .sel   (sel[3*INDEX +: 3]),
        .selb  (selb[3*INDEX +: 3]),
        .q     (q[2*INDEX +: 2])
      );

      // Each round releases at the next fine state in a sequence that starts
      // at slot, so every ring sees a release in every state, early, in the
      // middle and late in the state.
      initial begin
        int release_state;
        real position;
        repeat (RESET_CYCLES + slot % 3) @(posedge clk);
        for (int round = 0; round < ROUNDS; round++) begin
          if (round > 0) begin
            @(posedge clk);
            #(1 + (slot + 3 * round) % 8 + RESET_OFFSET);
            rst_n[INDEX] = 1'b0;
            repeat (RESET_CYCLES + (slot + round) % 3) @(posedge clk);
          end
          release_state = (slot + 3 * round) % 8;
          position = 0.25 * (1 + (slot + round) % 3);
          @(rings[ring].state);
          while (rings[ring].state != release_state) @(rings[ring].state);
          #($floor(position * step_ps(ring)) / 1000.0 - RING_OFFSET + RESET_OFFSET);
          rst_n[INDEX] = 1'b1;
          releases[INDEX]++;
          repeat (20 + 3 * slot) @(posedge clk);
        end
      end
    end
  end

  // CHECKS
  // Outputs are read 1 ns before each rising edge, and every change of them
  // in between is read as well.
  always @(sel or selb or q)
    if (checking && $isunknown({sel, selb, q})) begin
      changes++;
      if (changes <= SHOWN)
        $display("FAIL %0.3f ns outputs change to sel %b selb %b q %b", $realtime, sel, selb, q);
    end

  initial begin
    @(negedge clk);
    #0.001 checking = 1;
    #3.999;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      for (int index = 0; index < DUTS; index++)
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
          logic value;
          if (bit_index < 3)      value = sel[3*index + bit_index];
          else if (bit_index < 6) value = selb[3*index + bit_index - 3];
          else                    value = q[2*index + bit_index - 6];
          checks++;
          if (value !== 1'b0 && value !== 1'b1) begin
            unknown++;
            if (unknown <= SHOWN)
              $display("FAIL %0.3f ns ring %0d slot %0d rst_n %b: sel %b selb %b q %b", $realtime,
                       index / 8, index % 8, rst_n[index], sel[3*index +: 3], selb[3*index +: 3],
                       q[2*index +: 2]);
          end
        end
      @(negedge clk);
      #4;
    end

    // SUMMARY
    $display("reset_checks = %0d", checks);
    if (checks != CYCLES * DUTS * OUTPUT_BITS)
      $fatal(1, "reset bench made %0d checks of %0d", checks, CYCLES * DUTS * OUTPUT_BITS);
    for (int index = 0; index < DUTS; index++)
      if (releases[index] != ROUNDS)
        $fatal(1, "ring %0d slot %0d released %0d times of %0d", index / 8, index % 8,
               releases[index], ROUNDS);
    $display("unknown_outputs = %0d", unknown + changes);
    if (unknown + changes != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule

`default_nettype wire
