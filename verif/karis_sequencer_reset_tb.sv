`timescale 1ns / 1ps

module karis_sequencer_reset_tb;

  localparam real PERIOD = 50.0;  // ns, 20 MHz

  // POWER-UP INPUTS
  // CLK and MODE float and RST_N is unknown until the reset is asserted.
  logic clock_drive = 1'bz;
  logic mode_drive  = 1'bz;
  logic reset_drive = 1'bx;
  wire  CLK   = clock_drive;
  wire  MODE  = mode_drive;
  wire  RST_N = reset_drive;

  wire [3:0] RSTH_N, RSTL_N, SEL;
  wire       SA, SB, SC, OUT_EN, STROBE;
  wire [1:0] LANE;

  karis_sequencer sequencer (
    .CLK, .RST_N, .MODE, .RSTH_N, .RSTL_N, .SEL, .SA, .SB, .SC, .OUT_EN, .LANE, .STROBE
  );

  wire [18:0] outputs = {RSTH_N, RSTL_N, SEL, SA, SB, SC, OUT_EN, LANE, STROBE};
  string output_name [19] = '{"STROBE", "LANE[0]", "LANE[1]", "OUT_EN", "SC", "SB", "SA",
                              "SEL[0]", "SEL[1]", "SEL[2]", "SEL[3]",
                              "RSTL_N[0]", "RSTL_N[1]", "RSTL_N[2]", "RSTL_N[3]",
                              "RSTH_N[0]", "RSTH_N[1]", "RSTH_N[2]", "RSTH_N[3]"};

  // SAMPLING
  // Every 5 ns from the assertion of reset on, off the clock edges, each output bit that
  // is ever X or Z is counted once.
  logic [18:0] unknown = '0;
  int samples = 0;
  bit sampling = 1'b0;

  initial begin
    wait (sampling);
    forever begin
      #1;
      for (int bit_index = 0; bit_index < 19; bit_index++) begin
        if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
          unknown[bit_index] = 1'b1;
          $display("%s is %b at %0.1f ns", output_name[bit_index], outputs[bit_index], $realtime);
        end
      end
      samples++;
      #4;
    end
  end

  // STIMULUS
  initial begin
    #20 reset_drive = 1'b0;
    sampling = 1'b1;

    // clock and MODE come up while reset is held
    #200 clock_drive = 1'b0;
    forever #(PERIOD / 2) clock_drive = ~clock_drive;
  end

  initial begin
    #400 mode_drive = 1'b0;
    #112 reset_drive = 1'b1;

    // a frame in MODE 0, then MODE 1 and a reset in lane 1's output phase
    #16000 mode_drive = 1'b1;
    #7130 reset_drive = 1'b0;
    #300 reset_drive = 1'b1;
    #30000;

    if (samples < 10000) $fatal(1, "only %0d samples taken", samples);
    $display("%0d samples of 19 output bits", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
