// Real-number model of the KARIS channel, driven by the sequencer's outputs as the transistors are.

// Lint takes the node's event blocks for flops whose light and range inputs are also read
// asynchronously, as they are in a model.
/* verilator lint_off SYNCASYNCNET */

module karis_model #(
  parameter string PARAMETERS = ""        // "name value" lines, one per parameter
) (
  input  logic [3:0] RSTH_N, RSTL_N, SEL,
  input  logic       SA, SB, SC, OUT_EN,
  input  logic       WIDE,                 // 1: range capacitor switched on
  input  real        photo0, photo1, photo2, photo3,   // photocurrents, A
  output real        out_share             // I_OUT / I_FS, valid while OUT_EN is high
);

  timeunit 1ns;
  timeprecision 1ps;

  // PARAMETER NAMES
  localparam int LANES = 4;
  localparam int LANE_FIELDS = 7;
  localparam int ORDERS = 5;
  localparam int LANE_BASE = 0;                                 // lane, range, field
  localparam int READOUT_BASE = LANE_BASE + LANES * 2 * LANE_FIELDS;
  localparam int SHARED_BASE = READOUT_BASE + LANES * ORDERS;
  localparam int SHARED = 21;
  localparam int COUNT = SHARED_BASE + SHARED;

  localparam int RESET_LEVEL = 0, RELEASE_STEP = 1, CAPACITANCE = 2, DARK_CURRENT = 3,
                 RESET_RESISTANCE = 4, REFERENCE_LEVEL = 5, REFERENCE_RESISTANCE = 6;
  localparam int READOUT_CENTER = SHARED_BASE + 0,
                 CONVEYOR_GAIN = SHARED_BASE + 1, CONVEYOR_OFFSET = SHARED_BASE + 2,
                 A_INJECTION = SHARED_BASE + 3,
                 B_GAIN = SHARED_BASE + 4, B_OFFSET = SHARED_BASE + 5,
                 B_INJECTION = SHARED_BASE + 6, B_INJECTION_SLOPE = SHARED_BASE + 7,
                 B_LAG = SHARED_BASE + 8, B_LAG_SLOPE = SHARED_BASE + 9,
                 B_LAG_CURVATURE = SHARED_BASE + 10,
                 C_GAIN = SHARED_BASE + 11, C_OFFSET = SHARED_BASE + 12,
                 C_INJECTION = SHARED_BASE + 13, C_INJECTION_SLOPE = SHARED_BASE + 14,
                 DIVIDER_GAIN = SHARED_BASE + 15, DIVIDER_EXPONENT = SHARED_BASE + 16,
                 DIVIDER_BOW = SHARED_BASE + 17, UNIT_CURRENT = SHARED_BASE + 18,
                 FULL_SCALE_CURRENT = SHARED_BASE + 19, B_BOW = SHARED_BASE + 20;

  string names [COUNT];
  real   value [COUNT];

  function automatic int lane_index(input int lane, input logic wide, input int field);
    return LANE_BASE + (lane * 2 + int'(wide)) * LANE_FIELDS + field;
  endfunction

  function automatic real lane_value(input int lane, input int field);
    return value[lane_index(lane, WIDE, field)];
  endfunction

  // READING THE PARAMETERS
  initial begin
    string lane_field [LANE_FIELDS];
    string range_name [2];
    string shared_name [SHARED];
    bit    found [COUNT];
    string name;
    real   number;
    int    file;

    lane_field = '{"reset_level", "release_step", "capacitance", "dark_current",
                   "reset_resistance", "reference_level", "reference_resistance"};
    range_name = '{"narrow", "wide"};
    shared_name = '{"readout_center", "conveyor_gain", "conveyor_offset",
                    "memory_a_injection",
                    "memory_b_gain", "memory_b_offset", "memory_b_injection", "memory_b_injection_slope",
                    "memory_b_lag", "memory_b_lag_slope", "memory_b_lag_curvature",
                    "memory_c_gain", "memory_c_offset", "memory_c_injection", "memory_c_injection_slope",
                    "divider_gain", "divider_exponent", "divider_bow",
                    "divider_unit_current", "divider_full_scale_current", "memory_b_bow"};
    for (int lane = 0; lane < LANES; lane++) begin
      for (int range = 0; range < 2; range++)
        for (int field = 0; field < LANE_FIELDS; field++)
          names[lane_index(lane, range[0], field)] = $sformatf("lane%0d_%s_%s", lane, range_name[range], lane_field[field]);
      for (int order = 0; order < ORDERS; order++)
        names[READOUT_BASE + lane * ORDERS + order] = $sformatf("lane%0d_readout_c%0d", lane, order);
    end
    for (int index = 0; index < SHARED; index++) names[SHARED_BASE + index] = shared_name[index];

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "karis_model: cannot open the parameter file '%s'", PARAMETERS);
    while ($fscanf(file, "%s %f", name, number) == 2)
      for (int index = 0; index < COUNT; index++)
        if (names[index] == name) begin
          value[index] = number;
          found[index] = 1'b1;
        end
    $fclose(file);
    for (int index = 0; index < COUNT; index++)
      if (!found[index]) $fatal(1, "karis_model: %s has no parameter %s", PARAMETERS, names[index]);
  end

  // LANE NODES
  // A node held by a switch sits at the level less the switch's IR drop. Released, it
  // starts from there plus the release step and integrates its photocurrent and dark
  // current on its capacitance, from anchor_voltage at anchor_time. The state changes
  // only on the switches' edges, so a sample taken on the same edge as a switch sees the
  // same voltage in either order.
  typedef enum logic [1:0] {HELD_HIGH, HELD_LOW, FLOATING} node_state_t;

  node_state_t state [LANES];
  real photo [LANES];
  real flowing [LANES];
  real anchor_voltage [LANES];
  real anchor_time [LANES];
  real anchor_capacitance [LANES];

  assign photo[0] = photo0;
  assign photo[1] = photo1;
  assign photo[2] = photo2;
  assign photo[3] = photo3;

  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real lane_current(input int lane);
    return photo[lane] + lane_value(lane, DARK_CURRENT);
  endfunction

  function automatic real held_high(input int lane);
    return lane_value(lane, RESET_LEVEL) - lane_current(lane) * lane_value(lane, RESET_RESISTANCE);
  endfunction

  function automatic real held_low(input int lane);
    return lane_value(lane, REFERENCE_LEVEL) - lane_current(lane) * lane_value(lane, REFERENCE_RESISTANCE);
  endfunction

  function automatic real node_voltage(input int lane);
    case (state[lane])
      HELD_HIGH: return held_high(lane);
      HELD_LOW:  return held_low(lane);
      default:   return anchor_voltage[lane] - flowing[lane] * (now() - anchor_time[lane]) / anchor_capacitance[lane];
    endcase
  endfunction

  function automatic real node_slope(input int lane);
    return (state[lane] == FLOATING) ? -flowing[lane] / lane_value(lane, CAPACITANCE) : 0.0;
  endfunction

  // A change of light while the node floats starts a new piece of its ramp.
  task automatic float_from(input int lane, input real voltage);
    anchor_voltage[lane] = voltage;
    anchor_time[lane] = now();
    anchor_capacitance[lane] = lane_value(lane, CAPACITANCE);
    flowing[lane] = lane_current(lane);
    state[lane] = FLOATING;
  endtask

  for (genvar lane = 0; lane < LANES; lane++) begin : node
    initial state[lane] = HELD_HIGH;

    always @(RSTH_N[lane] or RSTL_N[lane] or photo[lane] or WIDE)
      if (RSTH_N[lane] !== 1'b1) state[lane] = HELD_HIGH;
      else if (RSTL_N[lane] !== 1'b1) state[lane] = HELD_LOW;
      else if (state[lane] == HELD_HIGH) float_from(lane, held_high(lane) + lane_value(lane, RELEASE_STEP));
      else if (state[lane] == HELD_LOW) float_from(lane, held_low(lane));
      else float_from(lane, node_voltage(lane));
  end

  // READOUT, LINE AND CONVEYOR
  function automatic real readout(input int lane, input real voltage);
    real sum = 0.0;
    real power = 1.0;
    for (int order = 0; order < ORDERS; order++) begin
      sum += value[READOUT_BASE + lane * ORDERS + order] * power;
      power *= voltage - value[READOUT_CENTER];
    end
    return sum;
  endfunction

  function automatic real readout_gm(input int lane, input real voltage);
    real sum = 0.0;
    real power = 1.0;
    for (int order = 1; order < ORDERS; order++) begin
      sum += order * value[READOUT_BASE + lane * ORDERS + order] * power;
      power *= voltage - value[READOUT_CENTER];
    end
    return sum;
  endfunction

  // Z = X/N: the selected readouts' current through the conveyor, and its rate of change
  function automatic real z_current();
    real line = 0.0;
    for (int lane = 0; lane < LANES; lane++)
      if (SEL[lane] === 1'b1) line += readout(lane, node_voltage(lane));
    return value[CONVEYOR_GAIN] * line + value[CONVEYOR_OFFSET];
  endfunction

  function automatic real z_slope();
    real rate = 0.0;
    for (int lane = 0; lane < LANES; lane++)
      if (SEL[lane] === 1'b1) rate += readout_gm(lane, node_voltage(lane)) * node_slope(lane);
    return value[CONVEYOR_GAIN] * rate;
  endfunction

  // MEMORIES
  // A holds the reset level; B and C store their differences from it. B opens on a
  // ramp and keeps the value of lag seconds earlier, a lag that depends on the stored
  // difference.
  real a_held, num, den;

  initial begin
    a_held = 0.0;
    num = 0.0;
    den = 0.0;
  end

  function automatic real stored(input real difference, input real gain, input real bow, input real offset,
                                 input real injection, input real injection_slope);
    return gain * difference + bow * difference * difference + offset + injection + injection_slope * difference;
  endfunction

  always @(negedge SA) a_held <= z_current() + value[A_INJECTION];

  always @(negedge SB) begin
    real difference, lag;
    difference = a_held - z_current();
    lag = value[B_LAG] + value[B_LAG_SLOPE] * difference
          + value[B_LAG_CURVATURE] * difference * difference;
    difference += lag * z_slope();
    num <= stored(difference, value[B_GAIN], value[B_BOW], value[B_OFFSET], value[B_INJECTION], value[B_INJECTION_SLOPE]);
  end

  always @(negedge SC)
    den <= stored(a_held - z_current(), value[C_GAIN], 0.0, value[C_OFFSET],
                  value[C_INJECTION], value[C_INJECTION_SLOPE]);

  // DIVIDER
  // I_OUT = I_UNIT (gain x^exponent + bow x (1 - x)), x = NUM/DEN. A NUM at or below zero
  // leaves the output at zero.
  function automatic real share(input real numerator, input real denominator);
    real x;
    if (denominator <= 0.0) return 0.0;
    x = numerator / denominator;
    if (x <= 0.0) return 0.0;
    return value[UNIT_CURRENT] / value[FULL_SCALE_CURRENT]
           * (value[DIVIDER_GAIN] * x ** value[DIVIDER_EXPONENT] + value[DIVIDER_BOW] * x * (1.0 - x));
  endfunction

  always @(OUT_EN or num or den)
    out_share = (OUT_EN === 1'b1) ? share(num, den) : 0.0;

endmodule
