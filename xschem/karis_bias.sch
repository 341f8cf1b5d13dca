v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIRROR BIAS} 0 -140 0 0 0.4 0.4 {}
T {IREF sits near 0.5 V, and the bench source resistance takes that over 1 MOhm from the reference.} 0 -80 0 0 0.3 0.3 {}
T {VY REPLICA} 0 740 0 0 0.4 0.4 {}
T {VY is the source of M7, a readout replica with its gate on VRH, so VY follows the readout's threshold.} 1640 980 0 0 0.3 0.3 {}
T {M8 works in triode on purpose. It draws less when hot and more at ff, which lifts VY with the knee when hot and holds it back at ff.} 1640 1030 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 640 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 440 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 0 1010 0 0 {name=p10 lab=VRH}
C {devices/opin.sym} 1500 1110 0 0 {name=p4 lab=VY}
C {devices/opin.sym} 4100 480 0 0 {name=p5 lab=UNIT}
C {devices/opin.sym} 4100 320 0 0 {name=p9 lab=FS}
C {devices/opin.sym} 4100 440 0 0 {name=p6 lab=IBC}
C {devices/opin.sym} 4100 400 0 0 {name=p7 lab=IBM}
C {devices/opin.sym} 4100 360 0 0 {name=p8 lab=IBD}
N 0 0 3770 0 {lab=VDD}
N 0 640 1220 640 {lab=VSS}
N 0 860 920 860 {lab=VDD}
N 0 1360 1200 1360 {lab=VSS}
C {devices/lab_pin.sym} 0 860 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1360 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=M1 L=4 W=40 nf=8 mult=1 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt in weak inversion keeps IREF near 0.5 V} 340 570 0 0 0.2 0.2 {}
N 0 440 160 440 {lab=IREF}
N 160 440 220 440 {lab=IREF}
N 220 440 220 490 {lab=IREF}
N 160 440 160 520 {lab=IREF}
N 160 520 180 520 {lab=IREF}
N 220 550 220 640 {lab=VSS}
N 220 520 320 520 {lab=VSS}
N 320 520 320 640 {lab=VSS}
N 220 440 540 440 {lab=IREF}
N 540 440 540 520 {lab=IREF}
N 540 520 580 520 {lab=IREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 520 0 0 {name=M2 L=4 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/4 of M1, 2.5 uA} 1240 530 0 0 0.2 0.2 {}
N 1080 520 1040 520 {lab=IREF}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l1 sig_type=std_logic lab=IREF}
N 1120 550 1120 640 {lab=VSS}
N 1120 520 1220 520 {lab=VSS}
N 1220 520 1220 640 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=M3 L=4 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/4 of M1, 2.5 uA} 740 530 0 0 0.2 0.2 {}
N 620 550 620 640 {lab=VSS}
N 620 520 720 520 {lab=VSS}
N 720 520 720 640 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit 10/2 per 2.5 uA, L for matching} 740 90 0 0 0.2 0.2 {}
N 620 0 620 70 {lab=VDD}
N 620 100 720 100 {lab=VDD}
N 720 100 720 0 {lab=VDD}
N 580 100 560 100 {lab=PB}
N 560 100 560 180 {lab=PB}
N 560 180 620 180 {lab=PB}
N 620 130 620 180 {lab=PB}
N 620 180 620 270 {lab=PB}
C {devices/lab_wire.sym} 620 230 0 0 {name=l2 sig_type=std_logic lab=PB}
C {sky130_fd_pr/res_high_po.sym} 620 300 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {0.25 V drop sets the mirror V_SD} 740 290 0 0 0.2 0.2 {}
N 600 300 560 300 {lab=VSS}
C {devices/lab_pin.sym} 560 300 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 620 330 620 400 {lab=PC}
N 620 400 620 490 {lab=PC}
N 620 400 1040 400 {lab=PC}
N 1040 400 1040 250 {lab=PC}
N 1040 250 1080 250 {lab=PC}
C {devices/lab_wire.sym} 720 400 0 0 {name=l4 sig_type=std_logic lab=PC}
C {sky130_fd_pr/pfet_01v8.sym} 1140 100 0 1 {name=M5 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {unit 10/2 per 2.5 uA, L for matching} 1280 90 0 0 0.2 0.2 {}
N 1120 0 1120 70 {lab=VDD}
N 1120 100 1020 100 {lab=VDD}
N 1020 100 1020 0 {lab=VDD}
N 1120 130 1120 220 {lab=PR}
C {devices/lab_wire.sym} 1120 180 0 0 {name=l5 sig_type=std_logic lab=PR}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=M6 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps V_SD of the mirror at 0.25 V} 1280 240 0 0 0.2 0.2 {}
N 1120 250 1180 250 {lab=VDD}
C {devices/lab_pin.sym} 1180 250 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 1120 280 1120 400 {lab=PG}
N 1120 400 1120 490 {lab=PG}
N 1120 400 1260 400 {lab=PG}
N 1260 400 1260 100 {lab=PG}
N 1260 100 1160 100 {lab=PG}
C {devices/lab_wire.sym} 1240 400 0 0 {name=l7 sig_type=std_logic lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 400 1010 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {readout replica, single 0.42 um finger at L 0.15 like the readout, about 12 uA} 440 1060 0 0 0.2 0.2 {}
N 420 860 420 980 {lab=VDD}
N 0 1010 340 1010 {lab=VRH}
N 340 1010 380 1010 {lab=VRH}
N 340 1010 340 1210 {lab=VRH}
N 340 1210 380 1210 {lab=VRH}
N 420 1010 500 1010 {lab=VSS}
C {devices/lab_pin.sym} 500 1010 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 420 1040 420 1110 {lab=VY}
N 420 1110 420 1180 {lab=VY}
N 420 1110 920 1110 {lab=VY}
N 920 1110 1200 1110 {lab=VY}
N 1200 1110 1500 1110 {lab=VY}
C {sky130_fd_pr/nfet_01v8.sym} 400 1210 0 0 {name=M8 L=1.2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {triode load, L 1.2 puts VY at 0.46 V ss_cold, 0.54 V tt, 0.63 V ff_hot} 540 1200 0 0 0.2 0.2 {}
N 420 1240 420 1360 {lab=VSS}
N 420 1210 520 1210 {lab=VSS}
N 520 1210 520 1360 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 100 0 0 {name=M9 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 units, 10 uA} 1790 90 0 0 0.2 0.2 {}
N 1630 100 1590 100 {lab=PG}
C {devices/lab_pin.sym} 1590 100 0 0 {name=l9 sig_type=std_logic lab=PG}
N 1670 0 1670 70 {lab=VDD}
N 1670 100 1770 100 {lab=VDD}
N 1770 100 1770 0 {lab=VDD}
N 1670 130 1670 220 {lab=SUNIT}
C {devices/lab_wire.sym} 1670 180 0 0 {name=l10 sig_type=std_logic lab=SUNIT}
C {sky130_fd_pr/pfet_01v8.sym} 1650 250 0 0 {name=M10 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps V_SD of the mirror at 0.25 V} 1790 240 0 0 0.2 0.2 {}
N 1630 250 1590 250 {lab=PC}
C {devices/lab_pin.sym} 1590 250 0 0 {name=l11 sig_type=std_logic lab=PC}
N 1670 250 1770 250 {lab=VDD}
N 1770 250 1770 100 {lab=VDD}
N 1670 280 1670 480 {lab=UNIT}
N 1670 480 4100 480 {lab=UNIT}
C {sky130_fd_pr/pfet_01v8.sym} 2150 100 0 0 {name=M11 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 units, 10 uA} 2290 90 0 0 0.2 0.2 {}
N 2130 100 2090 100 {lab=PG}
C {devices/lab_pin.sym} 2090 100 0 0 {name=l12 sig_type=std_logic lab=PG}
N 2170 0 2170 70 {lab=VDD}
N 2170 100 2270 100 {lab=VDD}
N 2270 100 2270 0 {lab=VDD}
N 2170 130 2170 220 {lab=SIBC}
C {devices/lab_wire.sym} 2170 180 0 0 {name=l13 sig_type=std_logic lab=SIBC}
C {sky130_fd_pr/pfet_01v8.sym} 2150 250 0 0 {name=M12 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps V_SD of the mirror at 0.25 V} 2290 240 0 0 0.2 0.2 {}
N 2130 250 2090 250 {lab=PC}
C {devices/lab_pin.sym} 2090 250 0 0 {name=l14 sig_type=std_logic lab=PC}
N 2170 250 2270 250 {lab=VDD}
N 2270 250 2270 100 {lab=VDD}
N 2170 280 2170 440 {lab=IBC}
N 2170 440 4100 440 {lab=IBC}
C {sky130_fd_pr/pfet_01v8.sym} 2650 100 0 0 {name=M13 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 units, 10 uA} 2790 90 0 0 0.2 0.2 {}
N 2630 100 2590 100 {lab=PG}
C {devices/lab_pin.sym} 2590 100 0 0 {name=l15 sig_type=std_logic lab=PG}
N 2670 0 2670 70 {lab=VDD}
N 2670 100 2770 100 {lab=VDD}
N 2770 100 2770 0 {lab=VDD}
N 2670 130 2670 220 {lab=SIBM}
C {devices/lab_wire.sym} 2670 180 0 0 {name=l16 sig_type=std_logic lab=SIBM}
C {sky130_fd_pr/pfet_01v8.sym} 2650 250 0 0 {name=M14 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps V_SD of the mirror at 0.25 V} 2790 240 0 0 0.2 0.2 {}
N 2630 250 2590 250 {lab=PC}
C {devices/lab_pin.sym} 2590 250 0 0 {name=l17 sig_type=std_logic lab=PC}
N 2670 250 2770 250 {lab=VDD}
N 2770 250 2770 100 {lab=VDD}
N 2670 280 2670 400 {lab=IBM}
N 2670 400 4100 400 {lab=IBM}
C {sky130_fd_pr/pfet_01v8.sym} 3150 100 0 0 {name=M15 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 units, 10 uA} 3290 90 0 0 0.2 0.2 {}
N 3130 100 3090 100 {lab=PG}
C {devices/lab_pin.sym} 3090 100 0 0 {name=l18 sig_type=std_logic lab=PG}
N 3170 0 3170 70 {lab=VDD}
N 3170 100 3270 100 {lab=VDD}
N 3270 100 3270 0 {lab=VDD}
N 3170 130 3170 220 {lab=SIBD}
C {devices/lab_wire.sym} 3170 180 0 0 {name=l19 sig_type=std_logic lab=SIBD}
C {sky130_fd_pr/pfet_01v8.sym} 3150 250 0 0 {name=M16 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode, keeps V_SD of the mirror at 0.25 V} 3290 240 0 0 0.2 0.2 {}
N 3130 250 3090 250 {lab=PC}
C {devices/lab_pin.sym} 3090 250 0 0 {name=l20 sig_type=std_logic lab=PC}
N 3170 250 3270 250 {lab=VDD}
N 3270 250 3270 100 {lab=VDD}
N 3170 280 3170 360 {lab=IBD}
N 3170 360 4100 360 {lab=IBD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1190 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, quiets VY} 1230 1240 0 0 0.2 0.2 {}
N 1200 1110 1200 1160 {lab=VY}
N 1200 1220 1200 1360 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3650 100 0 0 {name=M17 L=2 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of UNIT for the ADC reference} 3790 90 0 0 0.2 0.2 {}
N 3630 100 3590 100 {lab=PG}
C {devices/lab_pin.sym} 3590 100 0 0 {name=l21 sig_type=std_logic lab=PG}
N 3670 0 3670 70 {lab=VDD}
N 3670 100 3770 100 {lab=VDD}
N 3770 100 3770 0 {lab=VDD}
N 3670 130 3670 220 {lab=SFS}
C {devices/lab_wire.sym} 3670 180 0 0 {name=l22 sig_type=std_logic lab=SFS}
C {sky130_fd_pr/pfet_01v8.sym} 3650 250 0 0 {name=M18 L=1 W=40 nf=4 mult=1 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode like M10} 3790 240 0 0 0.2 0.2 {}
N 3630 250 3590 250 {lab=PC}
C {devices/lab_pin.sym} 3590 250 0 0 {name=l23 sig_type=std_logic lab=PC}
N 3670 250 3770 250 {lab=VDD}
N 3770 250 3770 100 {lab=VDD}
N 3670 280 3670 320 {lab=FS}
N 3670 320 4100 320 {lab=FS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1010 0 0 {name=M7B L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {second replica finger, drawn as its own device} 940 1060 0 0 0.2 0.2 {}
N 920 860 920 980 {lab=VDD}
N 880 1010 840 1010 {lab=VRH}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l24 sig_type=std_logic lab=VRH}
N 920 1010 1000 1010 {lab=VSS}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 920 1040 920 1110 {lab=VY}
