* two-finger pair, one finger drawn the other way round, a lone device and a capacitor
.subckt pair VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.5 ps=3.1 w=1 l=0.15
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.1 as=0.29
+ ps=2.58 w=1 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4580m w=2 l=0.15
X3 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 OUT VSS 1.5f
.ends
