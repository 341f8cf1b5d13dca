v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X LOOP AND REGULATED CASCODE} 0 -160 0 0 0.4 0.4 {}
T {M10 sits in its own p-well on deep n-well with its body on X. The kit model has a body pin, so B on X} 2400 -250 0 0 0.3 0.3 {}
T {is enough for simulation. The p-well to deep n-well junction on X is not in the model.} 2400 -220 0 0 0.3 0.3 {}
T {XS and DS are the sense inputs of the X loop and of the source loop. The top level ties XS to LINE} 2400 -160 0 0 0.3 0.3 {}
T {at the lanes as a Kelvin sense and DS to D. The loop bench opens each loop at these pins.} 2400 -130 0 0 0.3 0.3 {}
T {SOURCE LOOP AND Z COPY} 0 1060 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 900 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 3800 550 0 0 {name=p3 lab=X}
C {devices/ipin.sym} 1300 420 0 0 {name=p4 lab=Y}
C {devices/opin.sym} 4800 1600 0 0 {name=p5 lab=Z}
C {devices/ipin.sym} 0 120 0 0 {name=p6 lab=IBC}
C {devices/ipin.sym} 1640 420 0 0 {name=p7 lab=XS}
C {devices/iopin.sym} 4100 1460 0 0 {name=p8 lab=D}
C {devices/ipin.sym} 100 1650 0 0 {name=p9 lab=DS}
N 0 0 2220 0 {lab=VDD}
N 0 900 3520 900 {lab=VSS}
N 0 1200 4520 1200 {lab=VDD}
C {devices/lab_pin.sym} 0 1200 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 0 2100 4520 2100 {lab=VSS}
C {devices/lab_pin.sym} 0 2100 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 220 200 0 0 {name=R1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
T {10 uA lifts VREF 0.4 V above BN} 340 190 0 0 0.2 0.2 {}
N 0 120 220 120 {lab=IBC}
N 220 120 220 170 {lab=IBC}
N 200 200 160 200 {lab=VSS}
C {devices/lab_pin.sym} 160 200 0 0 {name=l0_B sig_type=std_logic lab=VSS}
N 220 230 220 600 {lab=BN}
N 220 600 220 670 {lab=BN}
C {devices/lab_wire.sym} 220 420 0 0 {name=l0_M sig_type=std_logic lab=BN}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M1 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {IBC diode, 8/0.5 unit per 2 uA} 340 690 0 0 0.2 0.2 {}
N 180 700 160 700 {lab=BN}
N 160 700 160 600 {lab=BN}
N 160 600 220 600 {lab=BN}
N 220 730 220 900 {lab=VSS}
N 220 700 320 700 {lab=VSS}
N 320 700 320 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M2 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fold sink 10 uA, half from the pair, half to M26} 1240 690 0 0 0.2 0.2 {}
N 1080 700 1040 700 {lab=BN}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l2_G sig_type=std_logic lab=BN}
N 1120 730 1120 900 {lab=VSS}
N 1120 700 1220 700 {lab=VSS}
N 1220 700 1220 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1850 0 0 {name=M3 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail 10 uA, W for 60 mV Vdsat} 440 1840 0 0 0.2 0.2 {}
N 280 1850 240 1850 {lab=BN}
C {devices/lab_pin.sym} 240 1850 0 0 {name=l3_G sig_type=std_logic lab=BN}
N 320 1880 320 2100 {lab=VSS}
N 320 1850 420 1850 {lab=VSS}
N 420 1850 420 2100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 700 0 0 {name=M4 L=0.5 W=96 nf=12 mult=1 ad=13.92 as=13.92 pd=99.48 ps=99.48 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {24 uA keeps M10 on at zero line} 3540 690 0 0 0.2 0.2 {}
N 3380 700 3340 700 {lab=BN}
C {devices/lab_pin.sym} 3340 700 0 0 {name=l4_G sig_type=std_logic lab=BN}
N 3420 730 3420 900 {lab=VSS}
N 3420 700 3520 700 {lab=VSS}
N 3520 700 3520 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1800 0 0 {name=M5 L=0.5 W=9.6 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0.0302 nrs=0.0302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.4 uA takes the standing copy out of Z} 4540 1790 0 0 0.2 0.2 {}
N 4380 1800 4340 1800 {lab=BN}
C {devices/lab_pin.sym} 4340 1800 0 0 {name=l5_G sig_type=std_logic lab=BN}
N 4420 1830 4420 2100 {lab=VSS}
N 4420 1800 4520 1800 {lab=VSS}
N 4520 1800 4520 2100 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 420 0 0 {name=M6 L=2 W=48 nf=4 mult=1 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pmos pair, works with Y from 0.4 V up} 1440 470 0 0 0.2 0.2 {}
N 1380 420 1300 420 {lab=Y}
N 1420 420 1480 420 {lab=VDD}
C {devices/lab_pin.sym} 1480 420 0 1 {name=l6_B sig_type=std_logic lab=VDD}
N 1420 450 1420 550 {lab=C6}
N 1420 550 1120 550 {lab=C6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 420 0 0 {name=M7 L=2 W=48 nf=4 mult=1 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pmos pair, works with Y from 0.4 V up} 1740 470 0 0 0.2 0.2 {}
N 1680 420 1640 420 {lab=XS}
N 1720 420 1780 420 {lab=VDD}
C {devices/lab_pin.sym} 1780 420 0 1 {name=l7_B sig_type=std_logic lab=VDD}
N 1720 450 1720 550 {lab=C7}
N 1720 550 2120 550 {lab=C7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 150 0 1 {name=M8 L=4 W=48 nf=2 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load, leaves M26 room at ss_cold} 1220 190 0 0 0.2 0.2 {}
N 1120 0 1120 120 {lab=VDD}
N 1120 150 1020 150 {lab=VDD}
N 1020 150 1020 0 {lab=VDD}
N 1120 180 1120 230 {lab=A1}
N 1120 230 1120 370 {lab=A1}
N 1120 230 1200 230 {lab=A1}
N 1200 230 1200 150 {lab=A1}
N 1160 150 1200 150 {lab=A1}
N 1200 150 2080 150 {lab=A1}
C {devices/lab_wire.sym} 1120 310 0 0 {name=l8_D sig_type=std_logic lab=A1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=M9 L=4 W=48 nf=2 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load, leaves M27 room at ss_cold} 2240 140 0 0 0.2 0.2 {}
N 2120 0 2120 120 {lab=VDD}
N 2120 150 2220 150 {lab=VDD}
N 2220 150 2220 0 {lab=VDD}
N 2120 180 2120 260 {lab=GC}
N 2120 260 2120 370 {lab=GC}
N 2120 260 2520 260 {lab=GC}
N 2520 260 2900 260 {lab=GC}
N 2900 260 3340 260 {lab=GC}
C {devices/lab_wire.sym} 2320 260 0 0 {name=l9_D sig_type=std_logic lab=GC}
C {sky130_fd_pr/res_high_po.sym} 2520 360 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
T {zero at 3 times the X loop unity gain} 2620 350 0 0 0.2 0.2 {}
N 2520 260 2520 330 {lab=GC}
N 2500 360 2460 360 {lab=VSS}
C {devices/lab_pin.sym} 2460 360 0 0 {name=l10_B sig_type=std_logic lab=VSS}
N 2520 390 2520 490 {lab=GCZ}
C {devices/lab_wire.sym} 2520 450 0 0 {name=l10_M sig_type=std_logic lab=GCZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 520 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {shunts the gate at high frequency, keeps M10 source from looking inductive} 2920 600 0 0 0.2 0.2 {}
N 2900 260 2900 490 {lab=GC}
N 2900 550 2900 900 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 520 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.6 pF, X loop dominant pole, 70 deg at ff_hot} 2540 600 0 0 0.2 0.2 {}
N 2520 550 2520 900 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 400 0 0 {name=M10 L=0.25 W=120 nf=24 mult=1 ad=17.4 as=17.4 pd=126.96 ps=126.96 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, body on X, W for 0.1 V Vdsat at 316 uA} 3540 390 0 0 0.2 0.2 {}
N 3340 260 3340 400 {lab=GC}
N 3340 400 3380 400 {lab=GC}
N 3420 370 3420 300 {lab=D}
C {devices/lab_pin.sym} 3420 300 0 0 {name=l13_D sig_type=std_logic lab=D}
N 3420 430 3420 550 {lab=X}
N 3420 550 3420 670 {lab=X}
N 3420 550 3500 550 {lab=X}
N 3500 550 3800 550 {lab=X}
N 3420 400 3500 400 {lab=X}
N 3500 400 3500 550 {lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=M26 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {folding cascode, holds both pair drains equal} 1140 470 0 0 0.2 0.2 {}
N 1080 400 1040 400 {lab=IBC}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l14_G sig_type=std_logic lab=IBC}
N 1120 400 1180 400 {lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l14_B sig_type=std_logic lab=VSS}
N 1120 430 1120 550 {lab=C6}
N 1120 550 1120 670 {lab=C6}
C {devices/lab_wire.sym} 1120 630 0 0 {name=l14_S sig_type=std_logic lab=C6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=M27 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {folding cascode, holds both pair drains equal} 2140 470 0 0 0.2 0.2 {}
N 2080 400 2040 400 {lab=IBC}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l15_G sig_type=std_logic lab=IBC}
N 2120 400 2180 400 {lab=VSS}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l15_B sig_type=std_logic lab=VSS}
N 2120 430 2120 550 {lab=C7}
N 2120 550 2120 670 {lab=C7}
C {devices/lab_wire.sym} 2120 630 0 0 {name=l15_S sig_type=std_logic lab=C7}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=M11 L=1 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet_01v8 keeps T2 low under GP} 240 1700 0 0 0.2 0.2 {}
N 180 1650 100 1650 {lab=DS}
N 220 1650 280 1650 {lab=VSS}
C {devices/lab_pin.sym} 280 1650 0 1 {name=l16_B sig_type=std_logic lab=VSS}
N 220 1680 220 1740 {lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 500 1650 0 0 {name=M12 L=1 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet_01v8 keeps T2 low under GP} 540 1700 0 0 0.2 0.2 {}
N 480 1650 440 1650 {lab=IBC}
C {devices/lab_pin.sym} 440 1650 0 0 {name=l17_G sig_type=std_logic lab=IBC}
N 520 1650 580 1650 {lab=VSS}
C {devices/lab_pin.sym} 580 1650 0 1 {name=l17_B sig_type=std_logic lab=VSS}
N 520 1680 520 1740 {lab=T2}
N 220 1740 320 1740 {lab=T2}
N 320 1740 520 1740 {lab=T2}
N 320 1740 320 1820 {lab=T2}
C {devices/lab_wire.sym} 440 1740 0 0 {name=l16_S sig_type=std_logic lab=T2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1350 0 1 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load, clears the tail at ss_cold} 240 1460 0 0 0.2 0.2 {}
N 220 1200 220 1320 {lab=VDD}
N 220 1350 120 1350 {lab=VDD}
N 120 1350 120 1200 {lab=VDD}
N 220 1380 220 1430 {lab=A2}
N 220 1430 220 1620 {lab=A2}
N 220 1430 300 1430 {lab=A2}
N 300 1430 300 1350 {lab=A2}
N 260 1350 300 1350 {lab=A2}
N 300 1350 480 1350 {lab=A2}
C {devices/lab_wire.sym} 220 1560 0 0 {name=l18_D sig_type=std_logic lab=A2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1350 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt load, clears the tail at ss_cold} 640 1340 0 0 0.2 0.2 {}
N 520 1200 520 1320 {lab=VDD}
N 520 1350 620 1350 {lab=VDD}
N 620 1350 620 1200 {lab=VDD}
N 520 1380 520 1500 {lab=GP}
N 520 1500 520 1620 {lab=GP}
N 520 1500 900 1500 {lab=GP}
N 900 1500 900 1530 {lab=GP}
C {devices/lab_wire.sym} 720 1500 0 0 {name=l19_D sig_type=std_logic lab=GP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1560 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
T {1.6 pF Miller, source loop} 880 1680 0 0 0.2 0.2 {}
N 900 1590 900 1640 {lab=CZ}
N 900 1640 1100 1640 {lab=CZ}
N 1100 1640 1100 1590 {lab=CZ}
C {devices/lab_wire.sym} 1040 1640 0 0 {name=l20_c1 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/res_high_po.sym} 1100 1560 2 1 {name=R2 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
T {nulling resistor, moves the RHP zero} 1120 1610 0 0 0.2 0.2 {}
N 1080 1560 1040 1560 {lab=VSS}
C {devices/lab_pin.sym} 1040 1560 0 0 {name=l21_B sig_type=std_logic lab=VSS}
N 1100 1530 1100 1460 {lab=D}
N 1100 1460 4100 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1350 0 0 {name=M15 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1320 1490 0 0 0.2 0.2 {}
N 1280 1350 1240 1350 {lab=GP}
C {devices/lab_pin.sym} 1240 1350 0 0 {name=l22_G sig_type=std_logic lab=GP}
N 1320 1200 1320 1320 {lab=VDD}
N 1320 1350 1420 1350 {lab=VDD}
N 1420 1350 1420 1200 {lab=VDD}
N 1320 1380 1320 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1350 0 0 {name=M16 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1620 1530 0 0 0.2 0.2 {}
N 1580 1350 1540 1350 {lab=GP}
C {devices/lab_pin.sym} 1540 1350 0 0 {name=l23_G sig_type=std_logic lab=GP}
N 1620 1200 1620 1320 {lab=VDD}
N 1620 1350 1720 1350 {lab=VDD}
N 1720 1350 1720 1200 {lab=VDD}
N 1620 1380 1620 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1350 0 0 {name=M17 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1920 1490 0 0 0.2 0.2 {}
N 1880 1350 1840 1350 {lab=GP}
C {devices/lab_pin.sym} 1840 1350 0 0 {name=l24_G sig_type=std_logic lab=GP}
N 1920 1200 1920 1320 {lab=VDD}
N 1920 1350 2020 1350 {lab=VDD}
N 2020 1350 2020 1200 {lab=VDD}
N 1920 1380 1920 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1350 0 0 {name=M18 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 2220 1530 0 0 0.2 0.2 {}
N 2180 1350 2140 1350 {lab=GP}
C {devices/lab_pin.sym} 2140 1350 0 0 {name=l25_G sig_type=std_logic lab=GP}
N 2220 1200 2220 1320 {lab=VDD}
N 2220 1350 2320 1350 {lab=VDD}
N 2320 1350 2320 1200 {lab=VDD}
N 2220 1380 2220 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1350 0 0 {name=M19 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 2520 1490 0 0 0.2 0.2 {}
N 2480 1350 2440 1350 {lab=GP}
C {devices/lab_pin.sym} 2440 1350 0 0 {name=l26_G sig_type=std_logic lab=GP}
N 2520 1200 2520 1320 {lab=VDD}
N 2520 1350 2620 1350 {lab=VDD}
N 2620 1350 2620 1200 {lab=VDD}
N 2520 1380 2520 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1350 0 0 {name=M20 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 2820 1530 0 0 0.2 0.2 {}
N 2780 1350 2740 1350 {lab=GP}
C {devices/lab_pin.sym} 2740 1350 0 0 {name=l27_G sig_type=std_logic lab=GP}
N 2820 1200 2820 1320 {lab=VDD}
N 2820 1350 2920 1350 {lab=VDD}
N 2920 1350 2920 1200 {lab=VDD}
N 2820 1380 2820 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1350 0 0 {name=M21 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 3120 1490 0 0 0.2 0.2 {}
N 3080 1350 3040 1350 {lab=GP}
C {devices/lab_pin.sym} 3040 1350 0 0 {name=l28_G sig_type=std_logic lab=GP}
N 3120 1200 3120 1320 {lab=VDD}
N 3120 1350 3220 1350 {lab=VDD}
N 3220 1350 3220 1200 {lab=VDD}
N 3120 1380 3120 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1350 0 0 {name=M22 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 3420 1530 0 0 0.2 0.2 {}
N 3380 1350 3340 1350 {lab=GP}
C {devices/lab_pin.sym} 3340 1350 0 0 {name=l29_G sig_type=std_logic lab=GP}
N 3420 1200 3420 1320 {lab=VDD}
N 3420 1350 3520 1350 {lab=VDD}
N 3520 1350 3520 1200 {lab=VDD}
N 3420 1380 3420 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1350 0 0 {name=M23 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 3720 1490 0 0 0.2 0.2 {}
N 3680 1350 3640 1350 {lab=GP}
C {devices/lab_pin.sym} 3640 1350 0 0 {name=l30_G sig_type=std_logic lab=GP}
N 3720 1200 3720 1320 {lab=VDD}
N 3720 1350 3820 1350 {lab=VDD}
N 3820 1350 3820 1200 {lab=VDD}
N 3720 1380 3720 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1350 0 0 {name=M24 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 4020 1530 0 0 0.2 0.2 {}
N 3980 1350 3940 1350 {lab=GP}
C {devices/lab_pin.sym} 3940 1350 0 0 {name=l31_G sig_type=std_logic lab=GP}
N 4020 1200 4020 1320 {lab=VDD}
N 4020 1350 4120 1350 {lab=VDD}
N 4120 1350 4120 1200 {lab=VDD}
N 4020 1380 4020 1460 {lab=D}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 1350 0 0 {name=M25 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Z unit, 1/10 of the source} 4540 1340 0 0 0.2 0.2 {}
N 4380 1350 4340 1350 {lab=GP}
C {devices/lab_pin.sym} 4340 1350 0 0 {name=l32_G sig_type=std_logic lab=GP}
N 4420 1200 4420 1320 {lab=VDD}
N 4420 1350 4520 1350 {lab=VDD}
N 4520 1350 4520 1200 {lab=VDD}
N 4420 1380 4420 1600 {lab=Z}
N 4420 1600 4420 1770 {lab=Z}
N 4420 1600 4800 1600 {lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M28 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fold sink 10 uA, matches M2} 2240 690 0 0 0.2 0.2 {}
N 2080 700 2040 700 {lab=BN}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l33_G sig_type=std_logic lab=BN}
N 2120 730 2120 900 {lab=VSS}
N 2120 700 2220 700 {lab=VSS}
N 2220 700 2220 900 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=M29 L=2 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pair tail 10 uA} 1640 245 0 0 0.2 0.2 {}
N 1520 220 1520 190 {lab=VDD}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l34_S sig_type=std_logic lab=VDD}
N 1480 250 1440 250 {lab=PT}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l34_G sig_type=std_logic lab=PT}
N 1520 250 1580 250 {lab=VDD}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l34_B sig_type=std_logic lab=VDD}
N 1520 280 1520 340 {lab=TP}
N 1420 340 1520 340 {lab=TP}
N 1520 340 1720 340 {lab=TP}
N 1420 340 1420 390 {lab=TP}
N 1720 340 1720 390 {lab=TP}
C {devices/lab_wire.sym} 1640 340 0 0 {name=l34_D sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=M30 L=2 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {tail mirror diode} 740 140 0 0 0.2 0.2 {}
N 620 0 620 120 {lab=VDD}
N 620 150 720 150 {lab=VDD}
N 720 150 720 0 {lab=VDD}
N 620 180 620 250 {lab=PT}
N 620 250 620 670 {lab=PT}
N 580 150 560 150 {lab=PT}
N 560 150 560 250 {lab=PT}
N 560 250 620 250 {lab=PT}
C {devices/lab_wire.sym} 620 460 0 0 {name=l35_D sig_type=std_logic lab=PT}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M31 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA into the tail diode} 740 690 0 0 0.2 0.2 {}
N 580 700 540 700 {lab=BN}
C {devices/lab_pin.sym} 540 700 0 0 {name=l36_G sig_type=std_logic lab=BN}
N 620 730 620 900 {lab=VSS}
N 620 700 720 700 {lab=VSS}
N 720 700 720 900 {lab=VSS}
