* The cells of bench frame
* karis_channel, extracted by the project
* karis_channel
.subckt karis_channel VDD VSS OUT
X0 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
