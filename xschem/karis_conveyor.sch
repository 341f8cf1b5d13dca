v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M10 sits in its own p-well on deep n-well with its body on X. The kit model has a body pin, so B on X} -200 -300 0 0 0.3 0.3 {}
T {is enough for simulation. The p-well to deep n-well junction on X is not in the model.} -200 -270 0 0 0.3 0.3 {}
T {XS and DS are the sense inputs of the X loop and of the source loop. The top level ties XS to LINE} -200 -220 0 0 0.3 0.3 {}
T {at the lanes as a Kelvin sense and DS to D. The loop bench opens each loop at these pins.} -200 -190 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=X}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=Y}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=Z}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=IBC}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=XS}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=D}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=DS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=0.35 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l0_P sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 200 30 0 0 {name=l0_M sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 180 0 0 1 {name=l0_B sig_type=std_logic lab=VSS}
T {10 uA lifts VREF 0.4 V above BN} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M1 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l1_D sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 520 0 0 1 {name=l1_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 560 30 0 0 {name=l1_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l1_B sig_type=std_logic lab=VSS}
T {IBC diode, 8/0.5 unit per 2 uA} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M2 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l2_D sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 860 0 0 1 {name=l2_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 900 30 0 0 {name=l2_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 0 0 0 {name=l2_B sig_type=std_logic lab=VSS}
T {fold sink 10 uA, half from the pair, half to M26} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=M3 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l3_D sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l3_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l3_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l3_B sig_type=std_logic lab=VSS}
T {tail 10 uA, W for 60 mV Vdsat} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4 L=0.5 W=96 nf=12 mult=1 ad=13.92 as=13.92 pd=99.48 ps=99.48 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l4_D sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l4_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l4_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4_B sig_type=std_logic lab=VSS}
T {24 uA keeps M10 on at zero line} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M5 L=0.5 W=9.6 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0.0302 nrs=0.0302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l5_D sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l5_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l5_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l5_B sig_type=std_logic lab=VSS}
T {2.4 uA takes the standing copy out of Z} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 260 0 0 {name=M6 L=2 W=48 nf=4 mult=1 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 0 {name=l6_D sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 180 260 0 1 {name=l6_G sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 220 230 0 0 {name=l6_S sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 220 260 0 0 {name=l6_B sig_type=std_logic lab=VDD}
T {lvt pmos pair, works with Y from 0.4 V up} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 260 0 0 {name=M7 L=2 W=48 nf=4 mult=1 ad=6.96 as=6.96 pd=49.16 ps=49.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l7_D sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 520 260 0 1 {name=l7_G sig_type=std_logic lab=XS}
C {devices/lab_pin.sym} 560 230 0 0 {name=l7_S sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 560 260 0 0 {name=l7_B sig_type=std_logic lab=VDD}
T {lvt pmos pair, works with Y from 0.4 V up} 580 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 260 0 0 {name=M8 L=4 W=48 nf=2 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 0 {name=l8_D sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 860 260 0 1 {name=l8_G sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l8_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 260 0 0 {name=l8_B sig_type=std_logic lab=VDD}
T {lvt load, leaves M26 room at ss_cold} 920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 260 0 0 {name=M9 L=4 W=48 nf=2 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 290 0 0 {name=l9_D sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1200 260 0 1 {name=l9_G sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l9_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l9_B sig_type=std_logic lab=VDD}
T {lvt load, leaves M27 room at ss_cold} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 260 0 0 {name=R3 W=0.35 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l10_P sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l10_M sig_type=std_logic lab=GCZ}
C {devices/lab_pin.sym} 1540 260 0 1 {name=l10_B sig_type=std_logic lab=VSS}
T {zero at 3 times the X loop unity gain} 1600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l11_c0 sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l11_c1 sig_type=std_logic lab=VSS}
T {shunts the gate at high frequency, keeps M10 source from looking inductive} 1940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 490 0 0 {name=l12_c0 sig_type=std_logic lab=GCZ}
C {devices/lab_pin.sym} 200 550 0 0 {name=l12_c1 sig_type=std_logic lab=VSS}
T {1.6 pF, X loop dominant pole, 70 deg at ff_hot} 240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 520 0 0 {name=M10 L=0.25 W=120 nf=24 mult=1 ad=17.4 as=17.4 pd=126.96 ps=126.96 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 0 {name=l13_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 520 0 1 {name=l13_G sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 560 550 0 0 {name=l13_S sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 560 520 0 0 {name=l13_B sig_type=std_logic lab=X}
T {lvt, body on X, W for 0.1 V Vdsat at 316 uA} 580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 520 0 0 {name=M26 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l14_D sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 860 520 0 1 {name=l14_G sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 900 550 0 0 {name=l14_S sig_type=std_logic lab=C6}
C {devices/lab_pin.sym} 900 520 0 0 {name=l14_B sig_type=std_logic lab=VSS}
T {folding cascode, holds both pair drains equal} 920 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 520 0 0 {name=M27 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 0 {name=l15_D sig_type=std_logic lab=GC}
C {devices/lab_pin.sym} 1200 520 0 1 {name=l15_G sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 1240 550 0 0 {name=l15_S sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l15_B sig_type=std_logic lab=VSS}
T {folding cascode, holds both pair drains equal} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=M11 L=1 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l16_D sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1540 520 0 1 {name=l16_G sig_type=std_logic lab=DS}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l16_S sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l16_B sig_type=std_logic lab=VSS}
T {nfet_01v8 keeps T2 low under GP} 1600 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=M12 L=1 W=10 nf=2 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 490 0 0 {name=l17_D sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1880 520 0 1 {name=l17_G sig_type=std_logic lab=IBC}
C {devices/lab_pin.sym} 1920 550 0 0 {name=l17_S sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1920 520 0 0 {name=l17_B sig_type=std_logic lab=VSS}
T {nfet_01v8 keeps T2 low under GP} 1940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 780 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 810 0 0 {name=l18_D sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 180 780 0 1 {name=l18_G sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 220 750 0 0 {name=l18_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 780 0 0 {name=l18_B sig_type=std_logic lab=VDD}
T {lvt load, clears the tail at ss_cold} 240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 780 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 810 0 0 {name=l19_D sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 520 780 0 1 {name=l19_G sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 560 750 0 0 {name=l19_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 780 0 0 {name=l19_B sig_type=std_logic lab=VDD}
T {lvt load, clears the tail at ss_cold} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 780 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 750 0 0 {name=l20_c0 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 880 810 0 0 {name=l20_c1 sig_type=std_logic lab=CZ}
T {1.6 pF Miller, source loop} 920 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 780 0 0 {name=R2 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l21_P sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l21_M sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l21_B sig_type=std_logic lab=VSS}
T {nulling resistor, moves the RHP zero} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=M15 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l22_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1540 780 0 1 {name=l22_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l22_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l22_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 780 0 0 {name=M16 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l23_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l23_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l23_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l23_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1040 0 0 {name=M17 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l24_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 1040 0 1 {name=l24_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l24_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l24_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1040 0 0 {name=M18 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 1070 0 0 {name=l25_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 1040 0 1 {name=l25_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 560 1010 0 0 {name=l25_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 1040 0 0 {name=l25_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 580 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1040 0 0 {name=M19 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l26_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l26_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l26_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 1040 0 0 {name=l26_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 920 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 1040 0 0 {name=M20 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l27_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 1040 0 1 {name=l27_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1240 1010 0 0 {name=l27_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l27_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=M21 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l28_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1540 1040 0 1 {name=l28_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1580 1010 0 0 {name=l28_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l28_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1040 0 0 {name=M22 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l29_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1880 1040 0 1 {name=l29_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1920 1010 0 0 {name=l29_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l29_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 1940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1300 0 0 {name=M23 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l30_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 1300 0 1 {name=l30_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l30_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l30_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1300 0 0 {name=M24 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 1330 0 0 {name=l31_D sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 1300 0 1 {name=l31_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 560 1270 0 0 {name=l31_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 1300 0 0 {name=l31_B sig_type=std_logic lab=VDD}
T {source unit, lvt for GP headroom, L=2 for Z output resistance} 580 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1300 0 0 {name=M25 L=2 W=24 nf=4 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l32_D sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l32_G sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l32_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l32_B sig_type=std_logic lab=VDD}
T {Z unit, 1/10 of the source} 920 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1300 0 0 {name=M28 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1270 0 0 {name=l33_D sig_type=std_logic lab=C7}
C {devices/lab_pin.sym} 1200 1300 0 1 {name=l33_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 1240 1330 0 0 {name=l33_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l33_B sig_type=std_logic lab=VSS}
T {fold sink 10 uA, matches M2} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1300 0 0 {name=M29 L=2 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1330 0 0 {name=l34_D sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1540 1300 0 1 {name=l34_G sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1580 1270 0 0 {name=l34_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l34_B sig_type=std_logic lab=VDD}
T {pair tail 10 uA} 1600 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1300 0 0 {name=M30 L=2 W=20 nf=2 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l35_D sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1880 1300 0 1 {name=l35_G sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l35_S sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l35_B sig_type=std_logic lab=VDD}
T {tail mirror diode} 1940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=M31 L=0.5 W=40 nf=5 mult=1 ad=6.96 as=6.96 pd=49.74 ps=49.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l36_D sig_type=std_logic lab=PT}
C {devices/lab_pin.sym} 180 1560 0 1 {name=l36_G sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l36_S sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l36_B sig_type=std_logic lab=VSS}
T {10 uA into the tail diode} 240 1600 0 0 0.2 0.2 {}
