v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 940 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 260 0 1 {name=p3 lab=NUM}
C {devices/iopin.sym} 0 300 0 1 {name=p4 lab=DEN}
C {devices/iopin.sym} 2600 240 0 0 {name=p5 lab=UNIT}
C {devices/opin.sym} 2600 180 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 0 420 0 1 {name=p7 lab=IBD}
N 0 0 1620 0 {lab=VDD}
N 0 940 2200 940 {lab=VSS}
T {TRANSLINEAR LOOP} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MNUM L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {loop device, W/L 400 for weak inversion up to 20 uA} 940 580 0 0 0.2 0.2 {}
N 0 260 920 260 {lab=NUM}
N 920 260 920 400 {lab=NUM}
N 920 400 920 470 {lab=NUM}
N 880 500 860 500 {lab=NUM}
N 860 500 860 400 {lab=NUM}
N 860 400 920 400 {lab=NUM}
N 920 400 1240 400 {lab=NUM}
N 1240 400 1240 500 {lab=NUM}
N 1240 500 1280 500 {lab=NUM}
N 920 500 980 500 {lab=VSS}
C {devices/lab_pin.sym} 980 500 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 920 530 920 700 {lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MDEN L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {loop device, W/L 400 for weak inversion up to 20 uA} 540 580 0 0 0.2 0.2 {}
N 0 300 520 300 {lab=DEN}
N 520 300 520 400 {lab=DEN}
N 520 400 520 470 {lab=DEN}
N 480 500 460 500 {lab=DEN}
N 460 500 460 400 {lab=DEN}
N 460 400 520 400 {lab=DEN}
N 520 500 580 500 {lab=VSS}
C {devices/lab_pin.sym} 580 500 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 520 530 520 700 {lab=r}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MUNIT L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {loop device, W/L 400 for weak inversion up to 20 uA} 1740 580 0 0 0.2 0.2 {}
N 1680 500 1640 500 {lab=DEN}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l17 sig_type=std_logic lab=DEN}
N 1720 500 1780 500 {lab=VSS}
C {devices/lab_pin.sym} 1780 500 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1720 360 1720 470 {lab=xu}
C {devices/lab_wire.sym} 1720 420 0 0 {name=l16 sig_type=std_logic lab=xu}
N 1720 530 1720 700 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MOUT L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {loop device, W/L 400 for weak inversion up to 20 uA} 1340 580 0 0 0.2 0.2 {}
N 1320 500 1380 500 {lab=VSS}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1320 360 1320 470 {lab=xo}
C {devices/lab_wire.sym} 1320 420 0 0 {name=l20 sig_type=std_logic lab=xo}
N 1320 530 1320 700 {lab=s}
N 1320 700 1520 700 {lab=s}
N 1520 700 1720 700 {lab=s}
C {devices/lab_wire.sym} 1440 700 0 0 {name=l22 sig_type=std_logic lab=s}
T {CASCODES AND SHARED SOURCE} 1240 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 330 0 0 {name=MCU L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, equal drain voltage for MUNIT and MOUT} 1740 400 0 0 0.2 0.2 {}
N 1680 330 1640 330 {lab=IBD}
C {devices/lab_pin.sym} 1640 330 0 0 {name=l25 sig_type=std_logic lab=IBD}
N 1720 330 1780 330 {lab=VSS}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1720 300 1720 240 {lab=UNIT}
N 1720 240 2200 240 {lab=UNIT}
N 2200 240 2600 240 {lab=UNIT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 330 0 0 {name=MCO L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, same as MCU} 1340 400 0 0 0.2 0.2 {}
N 1280 330 1240 330 {lab=IBD}
C {devices/lab_pin.sym} 1240 330 0 0 {name=l29 sig_type=std_logic lab=IBD}
N 1320 330 1380 330 {lab=VSS}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MB2 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {cascode bias, lvt diode at 10 uA} 240 560 0 0 0.2 0.2 {}
N 0 420 160 420 {lab=IBD}
N 160 420 220 420 {lab=IBD}
N 220 420 220 470 {lab=IBD}
N 180 500 160 500 {lab=IBD}
N 160 500 160 420 {lab=IBD}
N 220 500 280 500 {lab=VSS}
C {devices/lab_pin.sym} 280 500 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 220 530 220 590 {lab=m}
C {devices/lab_wire.sym} 220 560 0 0 {name=l34 sig_type=std_logic lab=m}
C {sky130_fd_pr/res_high_po.sym} 220 620 0 0 {name=RB W=1 L=80 model=res_high_po spiceprefix=X mult=1}
T {0.25 V of drain room for MUNIT and MOUT at 10 uA} 240 672 0 0 0.2 0.2 {}
N 200 620 160 620 {lab=VSS}
C {devices/lab_pin.sym} 160 620 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 220 650 220 700 {lab=r}
N 220 700 520 700 {lab=r}
N 520 700 600 700 {lab=r}
N 600 700 920 700 {lab=r}
C {devices/lab_wire.sym} 760 700 0 0 {name=l37 sig_type=std_logic lab=r}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RR W=1 L=16 model=res_high_po spiceprefix=X mult=1}
T {lifts the loop sources 0.1 to 0.3 V, low enough for MCO at 115% at ss_cold} 620 860 0 0 0.2 0.2 {}
N 600 700 600 770 {lab=r}
N 600 830 600 940 {lab=VSS}
N 580 800 540 800 {lab=VSS}
N 540 800 540 940 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MT L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, W for 20 uA at 25 mV V_DS with UNIT under 1 V at ss_cold} 1640 790 0 0 0.2 0.2 {}
N 1520 700 1520 770 {lab=s}
N 1480 800 1440 800 {lab=UNIT}
C {devices/lab_pin.sym} 1440 800 0 0 {name=l43 sig_type=std_logic lab=UNIT}
N 1520 830 1520 940 {lab=VSS}
N 1520 800 1620 800 {lab=VSS}
N 1620 800 1620 940 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=CU model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pF, dominant pole of the UNIT loop} 2230 350 0 0 0.2 0.2 {}
N 2200 240 2200 270 {lab=UNIT}
N 2200 330 2200 940 {lab=VSS}
T {OUTPUT MIRROR} 1240 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 100 0 1 {name=MPO0 L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt for headroom, L 4 for low drain sensitivity} 1060 190 0 0 0.2 0.2 {}
N 1320 0 1320 70 {lab=VDD}
N 1320 100 1220 100 {lab=VDD}
N 1220 100 1220 0 {lab=VDD}
N 1320 130 1320 180 {lab=o}
N 1320 180 1320 300 {lab=o}
C {devices/lab_wire.sym} 1320 240 0 0 {name=l46 sig_type=std_logic lab=o}
N 1320 180 1400 180 {lab=o}
N 1400 180 1400 100 {lab=o}
N 1360 100 1400 100 {lab=o}
N 1400 100 1480 100 {lab=o}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 100 0 0 {name=MPO1 L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 output, same as MPO0} 1640 90 0 0 0.2 0.2 {}
N 1520 0 1520 70 {lab=VDD}
N 1520 100 1620 100 {lab=VDD}
N 1620 100 1620 0 {lab=VDD}
N 1520 130 1520 180 {lab=OUT}
N 1520 180 2600 180 {lab=OUT}
