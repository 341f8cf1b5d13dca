// Slot sequencer for the four KARIS lanes: reset, reference, select, memory phases and output strobe.

module karis_sequencer (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       MODE,     // 1: C sampled only in lane 0's slot
  output logic [3:0] RSTH_N,   // low: lane held at VRH
  output logic [3:0] RSTL_N,   // low: lane at VRL
  output logic [3:0] SEL,
  output logic       SA,
  output logic       SB,
  output logic       SC,
  output logic       OUT_EN,
  output logic [1:0] LANE,
  output logic       STROBE
);

  // SLOT SCHEDULE (cycles within the 80-cycle slot)
  localparam int unsigned LAST_CYCLE     = 79;
  localparam int unsigned RESET_RELEASE  = 12;  // integration starts
  localparam int unsigned B_FIRST        = 11;
  localparam int unsigned B_LAST         = 41;  // 30 cycles after the release
  localparam int unsigned C_FIRST        = 42;
  localparam int unsigned C_LAST         = 56;  // a cycle before the reference switch opens
  localparam int unsigned REF_FIRST      = 43;
  localparam int unsigned REF_LAST       = 57;
  localparam int unsigned RESET_AGAIN    = 59;
  localparam int unsigned OUT_FIRST      = 60;

  logic [6:0] cycle, cycle_next;
  logic [1:0] lane, lane_next;

  // COUNTERS
  always_comb begin
    if (cycle == 7'(LAST_CYCLE)) begin
      cycle_next = '0;
      lane_next  = lane + 2'd1;
    end else begin
      cycle_next = cycle + 7'd1;
      lane_next  = lane;
    end
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      cycle <= 7'(LAST_CYCLE);
      lane  <= 2'd3;
    end else begin
      cycle <= cycle_next;
      lane  <= lane_next;
    end
  end

  // MODE AND FIRST FRAME
  // MODE is taken at the first edge of each slot, so a change never cuts a C window
  // short. The flop is read only from cycle 42 on, which gives it 42 cycles to settle
  // if MODE moves at that edge.
  logic slot_mode;      // MODE of the current slot
  logic strobe_enable;  // low through the first frame after reset

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      slot_mode     <= 1'b0;
      strobe_enable <= 1'b0;
    end else begin
      if (cycle_next == '0) slot_mode <= MODE;
      if (lane_next == 2'd3 && cycle_next == 7'(LAST_CYCLE)) strobe_enable <= 1'b1;
    end
  end

  // PHASES OF THE NEXT CYCLE
  logic integrating, at_reference, b_tracks, c_tracks, c_used, output_phase;

  assign c_used       = !slot_mode || lane_next == 2'd0;
  assign integrating  = cycle_next >= 7'(RESET_RELEASE) && cycle_next < 7'(RESET_AGAIN);
  assign at_reference = cycle_next >= 7'(REF_FIRST) && cycle_next <= 7'(REF_LAST);
  assign b_tracks     = cycle_next >= 7'(B_FIRST) && cycle_next <= 7'(B_LAST);
  assign c_tracks     = c_used && cycle_next >= 7'(C_FIRST) && cycle_next <= 7'(C_LAST);
  assign output_phase = cycle_next >= 7'(OUT_FIRST);

  // REGISTERED OUTPUTS
  // Every output is a flop, so no switch gate sees a decoder glitch.
  logic [3:0] lane_onehot, select_rise;

  always_comb begin
    lane_onehot = '0;
    lane_onehot[lane_next] = 1'b1;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      RSTH_N <= '0;
      RSTL_N <= '1;
      SA     <= 1'b1;
      SB     <= 1'b0;
      SC     <= 1'b0;
      OUT_EN <= 1'b0;
      STROBE <= 1'b0;
      LANE   <= 2'd0;
    end else begin
      RSTH_N <= integrating ? lane_onehot : 4'b0;
      RSTL_N <= at_reference ? ~lane_onehot : '1;
      SA     <= !b_tracks && !c_tracks;
      SB     <= b_tracks;
      SC     <= c_tracks;
      OUT_EN <= output_phase;
      STROBE <= strobe_enable && cycle_next == 7'(LAST_CYCLE);
      LANE   <= lane_next;
    end
  end

  // SELECT, BREAK BEFORE MAKE
  // The old lane drops on the rising edge and the new one rises on the
  // falling edge half a cycle later, so two readouts never share the line.
  logic [3:0] select_hold;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) select_hold <= '0;
    else        select_hold <= lane_onehot;
  end

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) select_rise <= '0;
    else        select_rise <= select_hold;
  end

  assign SEL = select_hold & select_rise;

endmodule
