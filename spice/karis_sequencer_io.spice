* KARIS sequencer in d_cosim, bridged to kit buffers

.subckt karis_sequencer_io VDD VSS CLK RST_N MODE
+ RSTH_N0 RSTH_N1 RSTH_N2 RSTH_N3 RSTL_N0 RSTL_N1 RSTL_N2 RSTL_N3
+ SEL0 SEL1 SEL2 SEL3 SA SB SC OUT_EN LANE0 LANE1 STROBE

* ANALOG TO LOGIC
aclock [CLK RST_N MODE] [dclk drst dmode] sense
.model sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* SEQUENCER
* d_cosim takes the first node of each list as the most significant bit.
asequencer [dclk drst dmode] [h3 h2 h1 h0 l3 l2 l1 l0 s3 s2 s1 s0 qa qb qc qo n1 n0 qs] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/karis_sequencer_cosim.so"

* LOGIC TO ANALOG
* The bridge edges stand for a minimum-size cell driving the buffer input.
adrive [h0 h1 h2 h3 l0 l1 l2 l3 s0 s1 s2 s3 qa qb qc qo n0 n1 qs]
+ [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
* KIT BUFFERS
xb0 b0 VSS VSS VDD VDD RSTH_N0 sky130_fd_sc_hd__buf_2
xb1 b1 VSS VSS VDD VDD RSTH_N1 sky130_fd_sc_hd__buf_2
xb2 b2 VSS VSS VDD VDD RSTH_N2 sky130_fd_sc_hd__buf_2
xb3 b3 VSS VSS VDD VDD RSTH_N3 sky130_fd_sc_hd__buf_2
xb4 b4 VSS VSS VDD VDD RSTL_N0 sky130_fd_sc_hd__buf_2
xb5 b5 VSS VSS VDD VDD RSTL_N1 sky130_fd_sc_hd__buf_2
xb6 b6 VSS VSS VDD VDD RSTL_N2 sky130_fd_sc_hd__buf_2
xb7 b7 VSS VSS VDD VDD RSTL_N3 sky130_fd_sc_hd__buf_2
xb8 b8 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
xb9 b9 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
xb10 b10 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
xb11 b11 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
xb12 b12 VSS VSS VDD VDD SA sky130_fd_sc_hd__buf_2
xb13 b13 VSS VSS VDD VDD SB sky130_fd_sc_hd__buf_2
xb14 b14 VSS VSS VDD VDD SC sky130_fd_sc_hd__buf_2
xb15 b15 VSS VSS VDD VDD OUT_EN sky130_fd_sc_hd__buf_2
xb16 b16 VSS VSS VDD VDD LANE0 sky130_fd_sc_hd__buf_2
xb17 b17 VSS VSS VDD VDD LANE1 sky130_fd_sc_hd__buf_2
xb18 b18 VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_2
.ends karis_sequencer_io
