v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VY is the source of M7, a readout replica with its gate on VRH, so VY follows the readout's threshold.} -200 -330 0 0 0.3 0.3 {}
T {M8 works in triode on purpose. It draws less when hot and more at ff, which lifts VY with the knee when hot and holds it back at ff.} -200 -300 0 0 0.3 0.3 {}
T {IREF sits near 0.5 V, and the bench source resistance takes that over 1 MOhm from the reference.} -200 -270 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -200 100 0 0 {name=p10 lab=VRH}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=VY}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=UNIT}
C {devices/opin.sym} -200 180 0 0 {name=p9 lab=FS}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=IBC}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=IBM}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=IBD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=4 W=40 nf=8 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l0_D sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_G sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 30 0 0 {name=l0_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l0_B sig_type=std_logic lab=VSS}
T {lvt in weak inversion keeps IREF near 0.5 V} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=M2 L=4 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l1_D sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 520 0 0 1 {name=l1_G sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 560 30 0 0 {name=l1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_B sig_type=std_logic lab=VSS}
T {1/4 of M1, 2.5 uA} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 0 0 0 {name=M3 L=4 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l2_D sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 860 0 0 1 {name=l2_G sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 30 0 0 {name=l2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=VSS}
T {1/4 of M1, 2.5 uA} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 0 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l3_D sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l3_G sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l3_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l3_B sig_type=std_logic lab=VDD}
T {unit 10/2 per 2.5 uA, L for matching} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l4_P sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l4_M sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l4_B sig_type=std_logic lab=VSS}
T {0.25 V drop sets the mirror V_SD} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M5 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l5_D sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l5_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l5_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l5_B sig_type=std_logic lab=VDD}
T {unit 10/2 per 2.5 uA, L for matching} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=M6 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l6_D sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 180 260 0 1 {name=l6_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 220 230 0 0 {name=l6_S sig_type=std_logic lab=PR}
C {devices/lab_pin.sym} 220 260 0 0 {name=l6_B sig_type=std_logic lab=VDD}
T {cascode, keeps V_SD of the mirror at 0.25 V} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 260 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 230 0 0 {name=l7_D sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 260 0 1 {name=l7_G sig_type=std_logic lab=VRH}
C {devices/lab_pin.sym} 560 290 0 0 {name=l7_S sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 560 260 0 0 {name=l7_B sig_type=std_logic lab=VSS}
T {readout replica, single 0.42 um finger at L 0.15 like the readout, about 12 uA} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=M8 L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l8_D sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 860 260 0 1 {name=l8_G sig_type=std_logic lab=VRH}
C {devices/lab_pin.sym} 900 290 0 0 {name=l8_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 260 0 0 {name=l8_B sig_type=std_logic lab=VSS}
T {triode load, L 1.2 puts VY at 0.46 V ss_cold, 0.54 V tt, 0.63 V ff_hot} 920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 260 0 0 {name=M9 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l9_D sig_type=std_logic lab=SUNIT}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l9_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l9_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l9_B sig_type=std_logic lab=VDD}
T {4 units, 10 uA} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=M10 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l10_D sig_type=std_logic lab=UNIT}
C {devices/lab_pin.sym} 1540 260 0 1 {name=l10_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l10_S sig_type=std_logic lab=SUNIT}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l10_B sig_type=std_logic lab=VDD}
T {cascode, keeps V_SD of the mirror at 0.25 V} 1600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=M11 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l11_D sig_type=std_logic lab=SIBC}
C {devices/lab_pin.sym} 1880 260 0 1 {name=l11_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l11_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l11_B sig_type=std_logic lab=VDD}
T {4 units, 10 uA} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=M12 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 0 {name=l12_D sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 180 520 0 1 {name=l12_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 220 490 0 0 {name=l12_S sig_type=std_logic lab=SIBC}
C {devices/lab_pin.sym} 220 520 0 0 {name=l12_B sig_type=std_logic lab=VDD}
T {cascode, keeps V_SD of the mirror at 0.25 V} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=M13 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 550 0 0 {name=l13_D sig_type=std_logic lab=SIBM}
C {devices/lab_pin.sym} 520 520 0 1 {name=l13_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 490 0 0 {name=l13_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 520 0 0 {name=l13_B sig_type=std_logic lab=VDD}
T {4 units, 10 uA} 580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 520 0 0 {name=M14 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 550 0 0 {name=l14_D sig_type=std_logic lab=IBM}
C {devices/lab_pin.sym} 860 520 0 1 {name=l14_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 900 490 0 0 {name=l14_S sig_type=std_logic lab=SIBM}
C {devices/lab_pin.sym} 900 520 0 0 {name=l14_B sig_type=std_logic lab=VDD}
T {cascode, keeps V_SD of the mirror at 0.25 V} 920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 520 0 0 {name=M15 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l15_D sig_type=std_logic lab=SIBD}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l15_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l15_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l15_B sig_type=std_logic lab=VDD}
T {4 units, 10 uA} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=M16 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l16_D sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 1540 520 0 1 {name=l16_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l16_S sig_type=std_logic lab=SIBD}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l16_B sig_type=std_logic lab=VDD}
T {cascode, keeps V_SD of the mirror at 0.25 V} 1600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 780 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 750 0 0 {name=l18_c0 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 200 810 0 0 {name=l18_c1 sig_type=std_logic lab=VSS}
T {0.8 pF, quiets VY} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 780 0 0 {name=M17 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 810 0 0 {name=l19_D sig_type=std_logic lab=SFS}
C {devices/lab_pin.sym} 520 780 0 1 {name=l19_G sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 560 750 0 0 {name=l19_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 780 0 0 {name=l19_B sig_type=std_logic lab=VDD}
T {copy of UNIT for the ADC reference} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 780 0 0 {name=M18 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 810 0 0 {name=l20_D sig_type=std_logic lab=FS}
C {devices/lab_pin.sym} 860 780 0 1 {name=l20_G sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 900 750 0 0 {name=l20_S sig_type=std_logic lab=SFS}
C {devices/lab_pin.sym} 900 780 0 0 {name=l20_B sig_type=std_logic lab=VDD}
T {cascode like M10} 920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1000 0 0 {name=M7B L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 0 {name=l40_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l40_g sig_type=std_logic lab=VRH}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l40_s sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l40_b sig_type=std_logic lab=VSS}
T {second replica finger, drawn as its own device} 580 1040 0 0 0.2 0.2 {}
