// Testbench that plays photocurrents slot by slot through the sequencer and the model and writes each slot's output.

`timescale 1ns / 1ps

// Icarus cannot hand a string parameter on to an instance, so the file name is a macro.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE ""
`endif

module karis_model_tb;

  // DEVICES
  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       MODE = 1'b0;
  logic       WIDE = 1'b0;
  real        photo0 = 0.0, photo1 = 0.0, photo2 = 0.0, photo3 = 0.0;
  wire  [3:0] RSTH_N, RSTL_N, SEL;
  wire        SA, SB, SC, OUT_EN, STROBE;
  wire  [1:0] LANE;
  real        out_share;

  karis_sequencer sequencer (
    .CLK, .RST_N, .MODE, .RSTH_N, .RSTL_N, .SEL, .SA, .SB, .SC, .OUT_EN, .LANE, .STROBE
  );

  karis_model #(.PARAMETERS(`PARAMETER_FILE)) model (
    .RSTH_N, .RSTL_N, .SEL, .SA, .SB, .SC, .OUT_EN, .WIDE,
    .photo0, .photo1, .photo2, .photo3, .out_share
  );

  // CLOCK AND RESET AS IN THE CHANNEL BENCHES
  // Rising edges at 0, 50 ns, ...; RST_N rises at 121 ns, so cycle 0 of lane 0 starts at 150 ns.
  always begin
    CLK = 1'b1;
    #25 CLK = 1'b0;
    #25;
  end

  initial #121 RST_N = 1'b1;

  // STIMULUS
  // One line per slot: slot, photocurrent of that slot's lane in A, range (1 wide).
  localparam int MOST = 1024;
  real photo_of [MOST];
  bit  wide_of [MOST];
  int  slots;
  int  output_file;

  task automatic set_photo(input int lane, input real current);
    case (lane)
      0: photo0 = current;
      1: photo1 = current;
      2: photo2 = current;
      default: photo3 = current;
    endcase
  endtask

  initial begin
    string stimulus, outputs;
    int    file, slot, wide, mode;
    real   current;
    bit    given [MOST];

    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "karis_model_tb: no +stimulus=FILE");
    if (!$value$plusargs("out=%s", outputs)) $fatal(1, "karis_model_tb: no +out=FILE");
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    MODE = mode[0];
    file = $fopen(stimulus, "r");
    if (file == 0) $fatal(1, "karis_model_tb: cannot open %s", stimulus);
    slots = 0;
    while ($fscanf(file, "%d %f %d", slot, current, wide) == 3) begin
      if (slot < 0 || slot >= MOST || given[slot]) $fatal(1, "karis_model_tb: slot %0d out of order in %s", slot, stimulus);
      photo_of[slot] = current;
      wide_of[slot] = wide[0];
      given[slot] = 1'b1;
      if (slot + 1 > slots) slots = slot + 1;
    end
    $fclose(file);
    for (int index = 0; index < slots; index++)
      if (!given[index]) $fatal(1, "karis_model_tb: %s has no slot %0d", stimulus, index);
    if (slots < 4) $fatal(1, "karis_model_tb: %s has %0d slots, fewer than a frame", stimulus, slots);
    output_file = $fopen(outputs, "w");
    if (output_file == 0) $fatal(1, "karis_model_tb: cannot write %s", outputs);

    WIDE = wide_of[0];
    for (int lane = 0; lane < 4; lane++) set_photo(lane, photo_of[lane]);
  end

  // OUTPUT OF EACH SLOT
  // The output is read on the last falling clock edge of the phase, and the selected
  // node as each memory opens, for the node ratio that the output must follow. When a
  // slot ends, its lane is held at VRH and takes the current of its next slot, and the
  // range of the next slot is set.
  real held = 0.0;
  real reset_level = 0.0, signal_level = 0.0, reference_level = 0.0;
  int  slot = 0;

  function automatic real selected_node();
    for (int lane = 0; lane < 4; lane++) if (SEL[lane] === 1'b1) return model.node_voltage(lane);
    return 0.0;
  endfunction

  always @(negedge SA) reset_level = selected_node();
  always @(negedge SB) signal_level = selected_node();
  always @(negedge SC) reference_level = selected_node();

  always @(negedge CLK) if (OUT_EN === 1'b1) held = out_share;

  always @(negedge OUT_EN) if (RST_N === 1'b1) begin
    $fdisplay(output_file, "slot%0d_out %.12e", slot, held);
    $fdisplay(output_file, "slot%0d_ratio %.12e", slot, (reset_level - signal_level) / (reset_level - reference_level));
    if (slot + 4 < slots) set_photo(slot % 4, photo_of[slot + 4]);
    if (slot + 1 < slots) WIDE = wide_of[slot + 1];
    slot++;
    if (slot == slots) begin
      $fclose(output_file);
      $finish;
    end
  end

endmodule
