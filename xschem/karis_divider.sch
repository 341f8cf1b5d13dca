v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 70 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 100 0 0 {name=p3 lab=NUM}
C {devices/iopin.sym} 0 130 0 0 {name=p4 lab=DEN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=UNIT}
C {devices/opin.sym} 0 190 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} 0 220 0 0 {name=p7 lab=IBD}
T {TRANSLINEAR LOOP} 0 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNUM L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 0 {name=l8 sig_type=std_logic lab=NUM}
C {devices/lab_pin.sym} 380 440 0 0 {name=l9 sig_type=std_logic lab=NUM}
C {devices/lab_pin.sym} 420 470 0 0 {name=l10 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 420 440 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {loop device, W/L 200 for weak inversion up to 20 uA} 440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MDEN L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 410 0 0 {name=l12 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 780 440 0 0 {name=l13 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 820 470 0 0 {name=l14 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 820 440 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {loop device, W/L 200 for weak inversion up to 20 uA} 840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MUNIT L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l16 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l17 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l18 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {loop device, W/L 200 for weak inversion up to 20 uA} 1240 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MOUT L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l20 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l21 sig_type=std_logic lab=NUM}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l22 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {loop device, W/L 200 for weak inversion up to 20 uA} 1640 480 0 0 0.2 0.2 {}
T {CASCODES AND SHARED SOURCE} 0 620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 660 0 0 {name=MCU L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l24 sig_type=std_logic lab=UNIT}
C {devices/lab_pin.sym} 380 660 0 0 {name=l25 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 420 690 0 0 {name=l26 sig_type=std_logic lab=xu}
C {devices/lab_pin.sym} 420 660 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {cascode, equal drain voltage for MUNIT and MOUT} 440 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 660 0 0 {name=MCO L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l28 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 780 660 0 0 {name=l29 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 820 690 0 0 {name=l30 sig_type=std_logic lab=xo}
C {devices/lab_pin.sym} 820 660 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {cascode, same as MCU} 840 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 660 0 0 {name=MB2 L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l32 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l33 sig_type=std_logic lab=IBD}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {cascode bias, lvt diode at 10 uA} 1240 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 660 0 0 {name=RB W=1 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l36 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l37 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {0.25 V of drain room for MUNIT and MOUT at 10 uA} 1640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 660 0 0 {name=RR W=1 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l39 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 660 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {lifts the loop sources 0.1 to 0.3 V, low enough for MCO at 115% at ss_cold} 2040 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 660 0 0 {name=MT L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l42 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l43 sig_type=std_logic lab=UNIT}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 660 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {tail, W for 20 uA at 25 mV V_DS with UNIT under 1 V at ss_cold} 2440 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 660 0 0 {name=CU model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l54 sig_type=std_logic lab=UNIT}
C {devices/lab_pin.sym} 2800 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {2 pF, dominant pole of the UNIT loop} 2840 700 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 0 840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 880 0 0 {name=MPO0 L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 0 {name=l46 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 380 880 0 0 {name=l47 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 420 850 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 880 0 0 {name=l49 sig_type=std_logic lab=VDD}
T {lvt for headroom, L 4 for low drain sensitivity} 440 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 880 0 0 {name=MPO1 L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 910 0 0 {name=l50 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 880 0 0 {name=l51 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 820 850 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 880 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {1:1 output, same as MPO0} 840 920 0 0 0.2 0.2 {}
