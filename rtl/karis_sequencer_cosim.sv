// One-vector wrapper of the sequencer for ngspice's d_cosim, whose Verilator glue reorders separate ports.

module karis_sequencer_cosim (
  input  logic [2:0]  din,   // {CLK, RST_N, MODE}
  output logic [18:0] dout   // {RSTH_N, RSTL_N, SEL, SA, SB, SC, OUT_EN, LANE, STROBE}
);

  // d_cosim maps the first node of each bracket list to the most significant bit.
  karis_sequencer sequencer (
    .CLK    (din[2]),
    .RST_N  (din[1]),
    .MODE   (din[0]),
    .RSTH_N (dout[18:15]),
    .RSTL_N (dout[14:11]),
    .SEL    (dout[10:7]),
    .SA     (dout[6]),
    .SB     (dout[5]),
    .SC     (dout[4]),
    .OUT_EN (dout[3]),
    .LANE   (dout[2:1]),
    .STROBE (dout[0])
  );

endmodule
