`timescale 1ns / 1ps

// Icarus cannot hand a string parameter on to an instance, so the file name is a macro.
`ifndef PARAMETERS
`define PARAMETERS "verif/ideal.params"
`endif

module karis_sequencer_tb;

  localparam real PERIOD         = 50.0;     // ns, 20 MHz
  localparam real FULL_SCALE     = 0.30e-6;  // A, narrow range
  localparam real FULL_SCALE_WIDE = 1.21e-6; // A, wide range
  localparam real TOLERANCE      = 0.001;    // share of full scale
  localparam int  SHOWN          = 5;        // messages printed per check

  // DEVICES
  logic       CLK = 1'b0;
  logic       RST_N;
  logic       MODE = 1'b0;
  logic       WIDE = 1'b0;
  real        photo0, photo1, photo2, photo3;
  wire  [3:0] RSTH_N, RSTL_N, SEL;
  wire        SA, SB, SC, OUT_EN, STROBE;
  wire  [1:0] LANE;
  real        out_share;

  karis_sequencer sequencer (
    .CLK, .RST_N, .MODE, .RSTH_N, .RSTL_N, .SEL, .SA, .SB, .SC, .OUT_EN, .LANE, .STROBE
  );

  karis_model #(.PARAMETERS(`PARAMETERS)) model (
    .RSTH_N, .RSTL_N, .SEL, .SA, .SB, .SC, .OUT_EN, .WIDE,
    .photo0, .photo1, .photo2, .photo3, .out_share
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // FAILURE COUNTS
  typedef enum int {TIMING, SELECT, MEMORIES, SPACING, SWITCHES, MODEL, COVERAGE, CHECKS} check_t;
  string check_name [CHECKS] = '{"slot timing", "select break before make", "one memory tracking",
                                 "sample to reset spacing", "reset switches apart", "model share",
                                 "coverage"};
  int failed [CHECKS];
  int failures = 0;

  task automatic fail(input check_t check, input string message);
    failed[check]++;
    failures++;
    if (failed[check] <= SHOWN) $display("FAIL %0.1f ns, %s: %s", $realtime, check_name[check], message);
  endtask

  // REFERENCE SEQUENCE
  // Slot, cycle and frame as the Timing table counts them. The first rising edge after
  // RST_N rises starts cycle 0 of lane 0, and MODE is taken at the first edge of each slot.
  int   cycle = -1;  // -1 while RST_N is low
  int   lane = 0;
  int   frame = 0;   // frames since the last reset
  logic slot_mode = 1'b0;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      cycle = -1;
      lane  = 0;
      frame = 0;
    end else begin
      if (cycle < 0) begin
        cycle = 0;
      end else if (cycle == 79) begin
        cycle = 0;
        lane  = (lane + 1) % 4;
        if (lane == 0) frame++;
      end else begin
        cycle++;
      end
      if (cycle == 0) slot_mode = MODE;
    end
  end

  // SLOT TIMING
  int strobes_checked = 0;
  int first_frame_slots = 0;
  int mode1_slots = 0;
  int resets_checked = 0;

  task automatic expect_bits(input string name, input logic [3:0] actual, input logic [3:0] wanted);
    if (actual !== wanted)
      fail(TIMING, $sformatf("%s is %b, wanted %b (frame %0d, lane %0d, cycle %0d)", name, actual, wanted,
                             frame, lane, cycle));
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic wanted);
    if (actual !== wanted)
      fail(TIMING, $sformatf("%s is %b, wanted %b (frame %0d, lane %0d, cycle %0d)", name, actual, wanted,
                             frame, lane, cycle));
  endtask

  task automatic check_timing(input bit second_half);
    logic [3:0] lane_bit;
    logic       c_used;
    if (cycle < 0) begin
      expect_bits("RSTH_N", RSTH_N, 4'b0000);
      expect_bits("RSTL_N", RSTL_N, 4'b1111);
      expect_bits("SEL", SEL, 4'b0000);
      expect_bit("SA", SA, 1'b1);
      expect_bit("SB", SB, 1'b0);
      expect_bit("SC", SC, 1'b0);
      expect_bit("OUT_EN", OUT_EN, 1'b0);
      expect_bits("LANE", {2'b0, LANE}, 4'b0000);
      expect_bit("STROBE", STROBE, 1'b0);
      return;
    end
    lane_bit = 4'b0001 << lane;
    c_used   = !slot_mode || lane == 0;
    expect_bits("RSTH_N", RSTH_N, (cycle >= 12 && cycle <= 58) ? lane_bit : 4'b0000);
    expect_bits("RSTL_N", RSTL_N, (cycle >= 43 && cycle <= 57) ? ~lane_bit : 4'b1111);
    expect_bits("SEL", SEL, (cycle == 0 && !second_half) ? 4'b0000 : lane_bit);
    expect_bit("SA", SA, cycle <= 10 || cycle >= 57 || (!c_used && cycle >= 42));
    expect_bit("SB", SB, cycle >= 11 && cycle <= 41);
    expect_bit("SC", SC, c_used && cycle >= 42 && cycle <= 56);
    expect_bit("OUT_EN", OUT_EN, cycle >= 60);
    expect_bits("LANE", {2'b0, LANE}, {2'b0, 2'(lane)});
    expect_bit("STROBE", STROBE, frame >= 1 && cycle == 79);
  endtask

  // EVERY EDGE
  // Icarus miscounts $countones of a concatenation, so bits are counted here.
  function automatic int ones(input logic [3:0] bits);
    ones = 0;
    for (int i = 0; i < 4; i++) if (bits[i] === 1'b1) ones++;
  endfunction

  task automatic check_invariants();
    logic [3:0] memories;
    memories = {1'b0, SA, SB, SC};
    if (ones(memories) != 1 || $isunknown(memories))
      fail(MEMORIES, $sformatf("SA SB SC are %b", memories[2:0]));
    if (ones(SEL) > 1 || $isunknown(SEL))
      fail(SELECT, $sformatf("SEL is %b", SEL));
    if ((~RSTH_N & ~RSTL_N) != 4'b0000 || $isunknown({RSTH_N, RSTL_N}))
      fail(SWITCHES, $sformatf("RSTH_N %b and RSTL_N %b", RSTH_N, RSTL_N));
  endtask

  // Before an edge the outputs still hold the old cycle, and 1 ns after it the new one.
  bit started = 1'b0;

  always @(posedge CLK) if (started) begin
    check_invariants();
    #1;
    check_invariants();
    check_timing(1'b0);
    if (cycle == 79 && frame == 0) first_frame_slots++;
    if (cycle == 42 && slot_mode && lane != 0) mode1_slots++;
  end

  always @(negedge CLK) if (started) begin
    check_invariants();
    #1;
    check_invariants();
    check_timing(1'b1);
  end

  always @(negedge RST_N) begin
    #1;
    resets_checked++;
    check_timing(1'b0);
  end

  // SELECT, BREAK BEFORE MAKE
  realtime select_fall = -1.0;
  logic [3:0] select_last = 4'b0000;

  always @(SEL) begin
    if ((select_last & ~SEL) != 4'b0000) select_fall = $realtime;
    if ((SEL & ~select_last) != 4'b0000) begin
      if (ones(SEL) > 1)
        fail(SELECT, $sformatf("SEL %b made before the old lane broke", SEL));
      else if (select_fall >= $realtime)
        fail(SELECT, $sformatf("SEL %b rose on the edge at which %b fell", SEL, select_last));
    end
    select_last = SEL;
  end

  // SAMPLE TO RESET SPACING
  // A memory that opens must do so at least one cycle before the next edge of a reset switch
  // at VRH or the next edge of a reference switch.
  realtime opened [3] = '{-1.0e9, -1.0e9, -1.0e9};
  realtime reset_edge = -1.0e9;
  logic [2:0] tracking_last = 3'b100;
  logic [3:0] rsth_last = 4'b0000, rstl_last = 4'b1111;

  task automatic check_spacing(input int memory, input realtime opening, input realtime edge_time);
    string names [3] = '{"A", "B", "C"};
    if (edge_time >= opening && edge_time - opening < PERIOD - 0.5)
      fail(SPACING, $sformatf("%s opened %0.1f ns before a reset edge", names[memory], edge_time - opening));
  endtask

  always @(SA or SB or SC) begin
    logic [2:0] tracking;
    tracking = {SA, SB, SC};
    for (int memory = 0; memory < 3; memory++) begin
      if (tracking_last[2 - memory] === 1'b1 && tracking[2 - memory] === 1'b0) begin
        opened[memory] = $realtime;
        if (RST_N === 1'b1) check_spacing(memory, $realtime, reset_edge);
      end
    end
    tracking_last = tracking;
  end

  always @(RSTH_N or RSTL_N) begin
    if (RSTH_N !== rsth_last || RSTL_N !== rstl_last) begin
      reset_edge = $realtime;
      if (RST_N === 1'b1)
        for (int memory = 0; memory < 3; memory++) check_spacing(memory, opened[memory], $realtime);
    end
    rsth_last = RSTH_N;
    rstl_last = RSTL_N;
  end

  // MODEL SHARE AT STROBE
  real light [4];

  task automatic set_light(input real level0, level1, level2, level3);
    light[0] = level0;
    light[1] = level1;
    light[2] = level2;
    light[3] = level3;
    photo0 = level0;
    photo1 = level1;
    photo2 = level2;
    photo3 = level3;
  endtask

  real worst_difference = 0.0;

  always @(negedge CLK) begin
    real wanted, difference;
    #2;
    if (STROBE === 1'b1) begin
      strobes_checked++;
      wanted = light[LANE] / (WIDE ? FULL_SCALE_WIDE : FULL_SCALE);
      difference = out_share > wanted ? out_share - wanted : wanted - out_share;
      if (difference > worst_difference) worst_difference = difference;
      if (!(difference <= TOLERANCE))
        fail(MODEL, $sformatf("lane %0d reads %0.5f, its light is %0.5f", LANE, out_share, wanted));
    end
  end

  // STIMULUS
  // Inputs move only between clock edges. Light and range change in cycle 5 of lane 0,
  // while every node is held at VRH.
  task automatic at_cycle(input int at_frame, at_lane, at_cycle);
    do @(negedge CLK); while (!(frame == at_frame && lane == at_lane && cycle == at_cycle));
  endtask

  initial begin
    set_light(0.06e-6, 0.135e-6, 0.21e-6, 0.285e-6);

    // power-up and MODE 0
    #1 RST_N = 1'b0;
    #1 started = 1'b1;
    #111 RST_N = 1'b1;
    at_cycle(3, 0, 5);
    set_light(0.27e-6, 0.03e-6, 0.165e-6, 0.105e-6);

    // MODE changes within a frame
    at_cycle(3, 2, 50);
    MODE = 1'b1;
    at_cycle(5, 1, 30);
    MODE = 1'b0;
    at_cycle(6, 1, 0);
    #5 MODE = 1'b1;
    at_cycle(6, 2, 79);
    #20 MODE = 1'b0;

    // wide range, then MODE 1 from lane 1
    at_cycle(7, 0, 5);
    WIDE = 1'b1;
    set_light(0.3025e-6, 0.605e-6, 0.9075e-6, 1.1495e-6);
    at_cycle(8, 0, 5);
    MODE = 1'b1;

    // reset in lane 1's integration, held for about three cycles
    at_cycle(8, 1, 30);
    #7 RST_N = 1'b0;
    #163 RST_N = 1'b1;
    at_cycle(2, 0, 5);
    WIDE = 1'b0;
    MODE = 1'b0;
    set_light(0.15e-6, 0.24e-6, 0.045e-6, 0.3e-6);

    // reset pulse shorter than a cycle, in lane 2's output phase
    at_cycle(2, 2, 60);
    #5 RST_N = 1'b0;
    #10 RST_N = 1'b1;
    at_cycle(3, 0, 5);
    set_light(0.09e-6, 0.0e-6, 0.255e-6, 0.18e-6);
    at_cycle(3, 3, 79);
    #30;

    // COVERAGE
    // 29 strobes up to the reset in frame 8, 6 up to the short pulse and 12 after it
    if (strobes_checked != 47)
      fail(COVERAGE, $sformatf("%0d strobes checked against the model, wanted 47", strobes_checked));
    if (first_frame_slots != 12)
      fail(COVERAGE, $sformatf("%0d first-frame slots checked, wanted 12", first_frame_slots));
    if (resets_checked != 3)
      fail(COVERAGE, $sformatf("%0d reset assertions checked, wanted 3", resets_checked));
    if (mode1_slots == 0)
      fail(COVERAGE, "no slot ran in MODE 1");

    for (int check = 0; check < CHECKS; check++) $display("%-26s %0d failed", check_name[check], failed[check]);
    $display("strobes checked against the model: %0d, largest difference %0.2e of full scale", strobes_checked,
             worst_difference);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
