v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET, NODE AND READOUT} 0 -480 0 0 0.4 0.4 {}
T {MRST and MREFP sit in one n-well tied to VRH, so their on resistance does not move with VDD.} 0 -400 0 0 0.3 0.3 {}
T {The range MIMs are sized so that the drawn lane, extracted, gives a ratio of 4.0 at tt.} 3200 80 0 0 0.3 0.3 {}
T {GATE DRIVERS} 0 540 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 640 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 960 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p3 lab=PD}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=VRH}
C {devices/ipin.sym} 0 -220 0 0 {name=p5 lab=VRL}
C {devices/iopin.sym} 5200 -300 0 0 {name=p6 lab=LINE}
C {devices/ipin.sym} 0 800 0 0 {name=p7 lab=RSTH_N}
C {devices/ipin.sym} 0 1220 0 0 {name=p8 lab=RSTL_N}
C {devices/ipin.sym} 0 1640 0 0 {name=p9 lab=SEL}
C {devices/ipin.sym} 0 2060 0 0 {name=p10 lab=WIDE}
N 0 -300 420 -300 {lab=VRH}
N 420 -300 920 -300 {lab=VRH}
N 920 -300 1020 -300 {lab=VRH}
N 1020 -300 1620 -300 {lab=VRH}
N 0 -220 320 -220 {lab=VRL}
N 0 0 320 0 {lab=PD}
N 320 0 920 0 {lab=PD}
N 920 0 1520 0 {lab=PD}
N 1520 0 2020 0 {lab=PD}
N 2020 0 2420 0 {lab=PD}
N 2420 0 4680 0 {lab=PD}
N 2020 200 2420 200 {lab=RANGE}
N 2420 200 2820 200 {lab=RANGE}
N 2820 200 3200 200 {lab=RANGE}
N 3200 200 3540 200 {lab=RANGE}
N 3540 200 3880 200 {lab=RANGE}
N 3880 200 4220 200 {lab=RANGE}
C {devices/lab_wire.sym} 2220 200 0 0 {name=l1 sig_type=std_logic lab=RANGE}
N 0 440 4820 440 {lab=VSS}
C {devices/lab_pin.sym} 0 440 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 0 0 0 {name=MREAD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min L, velocity saturation, 241 uA at 1.5 V tt} 4840 -10 0 0 0.2 0.2 {}
N 4720 30 4720 440 {lab=VSS}
N 4720 0 4820 0 {lab=VSS}
N 4820 0 4820 440 {lab=VSS}
N 4720 -120 4720 -30 {lab=DRAIN}
C {devices/lab_wire.sym} 4720 -70 0 0 {name=l3 sig_type=std_logic lab=DRAIN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4700 -150 0 0 {name=MSEL L=0.15 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, drop under 100 mV at ff, 105 C, 1.62 V, drop also flattens gm at top} 4840 -160 0 0 0.2 0.2 {}
N 4680 -150 4640 -150 {lab=SEL_G}
C {devices/lab_pin.sym} 4640 -150 0 0 {name=l4 sig_type=std_logic lab=SEL_G}
N 4720 -150 4820 -150 {lab=VSS}
N 4820 -150 4820 0 {lab=VSS}
N 4720 -180 4720 -300 {lab=LINE}
N 4720 -300 5200 -300 {lab=LINE}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MRST L=0.2 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W for 0.77 kOhm like the VRL pair, L 0.2 cuts leakage} 1040 -110 0 0 0.2 0.2 {}
N 920 -300 920 -130 {lab=VRH}
N 920 -70 920 0 {lab=PD}
N 880 -100 840 -100 {lab=RSTH_G}
C {devices/lab_pin.sym} 840 -100 0 0 {name=l5 sig_type=std_logic lab=RSTH_G}
N 920 -100 1020 -100 {lab=VRH}
N 1020 -100 1020 -300 {lab=VRH}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 100 0 0 {name=MREF L=0.5 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {native, conducts at 1.1 V at ss_cold, 0.68 kOhm with MREFP} 440 90 0 0 0.2 0.2 {}
N 320 0 320 70 {lab=PD}
N 320 130 320 170 {lab=VRL}
C {devices/lab_pin.sym} 320 170 0 0 {name=l6 sig_type=std_logic lab=VRL}
N 280 100 240 100 {lab=RSTL_B}
C {devices/lab_pin.sym} 240 100 0 0 {name=l7 sig_type=std_logic lab=RSTL_B}
N 320 100 420 100 {lab=VSS}
N 420 100 420 440 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MREFP L=0.2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds R at hot and low VDD, L 0.2 cuts leakage} 440 -110 0 0 0.2 0.2 {}
N 320 -220 320 -130 {lab=VRL}
N 320 -70 320 0 {lab=PD}
N 280 -100 240 -100 {lab=RSTL_G}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l8 sig_type=std_logic lab=RSTL_G}
N 320 -100 420 -100 {lab=VRH}
N 420 -100 420 -300 {lab=VRH}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 100 0 0 {name=MTGN L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
T {native, low half of the TG, off with gate at 0 V} 2040 150 0 0 0.2 0.2 {}
N 2020 0 2020 70 {lab=PD}
N 2020 130 2020 200 {lab=RANGE}
N 1980 100 1940 100 {lab=WIDE_G}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l9 sig_type=std_logic lab=WIDE_G}
N 2020 100 2120 100 {lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 2 1 {name=MTGP L=0.2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {high half of the TG, L 0.2 for leakage} 2440 150 0 0 0.2 0.2 {}
N 2420 0 2420 70 {lab=PD}
N 2420 130 2420 200 {lab=RANGE}
N 2380 100 2340 100 {lab=WIDE_B}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l11 sig_type=std_logic lab=WIDE_B}
N 2420 100 2520 100 {lab=VDD}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 2 1 {name=MTIE L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long L, holds the range MIM at VRH when narrow} 2840 380 0 0 0.2 0.2 {}
N 2820 200 2820 270 {lab=RANGE}
N 2820 330 2820 370 {lab=VRH}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l13 sig_type=std_logic lab=VRH}
N 2780 300 2740 300 {lab=WIDE_G}
C {devices/lab_pin.sym} 2740 300 0 0 {name=l14 sig_type=std_logic lab=WIDE_G}
N 2820 300 2920 300 {lab=VDD}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 100 0 0 {name=CBASE model=cap_mim_m3_1 W=21.06 L=21.06 MF=1 spiceprefix=X}
T {0.90 pF base, dominates the node} 1640 90 0 0 0.2 0.2 {}
N 1520 0 1520 70 {lab=PD}
N 1520 130 1520 440 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 300 0 0 {name=CRANGE1 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 3220 350 0 0 0.2 0.2 {}
N 3200 200 3200 270 {lab=RANGE}
N 3200 330 3200 440 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 300 0 0 {name=CRANGE2 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 3560 350 0 0 0.2 0.2 {}
N 3540 200 3540 270 {lab=RANGE}
N 3540 330 3540 440 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 300 0 0 {name=CRANGE3 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 3900 350 0 0 0.2 0.2 {}
N 3880 200 3880 270 {lab=RANGE}
N 3880 330 3880 440 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4220 300 0 0 {name=CRANGE4 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 4240 350 0 0 0.2 0.2 {}
N 4220 200 4220 270 {lab=RANGE}
N 4220 330 4220 440 {lab=VSS}
N 0 640 1720 640 {lab=VDD}
N 0 960 1720 960 {lab=VSS}
N 0 800 380 800 {lab=RSTH_N}
C {sky130_fd_pr/nfet_01v8.sym} 400 860 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, 1.8 fF on the sequencer} 540 850 0 0 0.2 0.2 {}
N 380 800 380 860 {lab=RSTH_N}
N 420 830 420 800 {lab=RSTH_B}
N 420 890 420 960 {lab=VSS}
N 420 860 520 860 {lab=VSS}
N 520 860 520 960 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 740 0 0 {name=MP1 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 540 730 0 0 0.2 0.2 {}
N 380 800 380 740 {lab=RSTH_N}
N 420 770 420 800 {lab=RSTH_B}
N 420 640 420 710 {lab=VDD}
N 420 740 520 740 {lab=VDD}
N 520 740 520 640 {lab=VDD}
N 420 800 980 800 {lab=RSTH_B}
C {devices/lab_wire.sym} 800 800 0 0 {name=l16 sig_type=std_logic lab=RSTH_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, MRST gate near 10 fF} 1140 850 0 0 0.2 0.2 {}
N 980 800 980 860 {lab=RSTH_B}
N 1020 830 1020 800 {lab=RSTH_G}
N 1020 890 1020 960 {lab=VSS}
N 1020 860 1120 860 {lab=VSS}
N 1120 860 1120 960 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 740 0 0 {name=MP2 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1140 730 0 0 0.2 0.2 {}
N 980 800 980 740 {lab=RSTH_B}
N 1020 770 1020 800 {lab=RSTH_G}
N 1020 640 1020 710 {lab=VDD}
N 1020 740 1120 740 {lab=VDD}
N 1120 740 1120 640 {lab=VDD}
N 1020 800 1580 800 {lab=RSTH_G}
C {devices/lab_wire.sym} 1400 800 0 0 {name=l17 sig_type=std_logic lab=RSTH_G}
N 0 1060 1120 1060 {lab=VDD}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 0 1380 1120 1380 {lab=VSS}
C {devices/lab_pin.sym} 0 1380 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 0 1220 380 1220 {lab=RSTL_N}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, drives MREF gate} 540 1270 0 0 0.2 0.2 {}
N 380 1220 380 1280 {lab=RSTL_N}
N 420 1250 420 1220 {lab=RSTL_B}
N 420 1310 420 1380 {lab=VSS}
N 420 1280 520 1280 {lab=VSS}
N 520 1280 520 1380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1160 0 0 {name=MP3 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 540 1150 0 0 0.2 0.2 {}
N 380 1220 380 1160 {lab=RSTL_N}
N 420 1190 420 1220 {lab=RSTL_B}
N 420 1060 420 1130 {lab=VDD}
N 420 1160 520 1160 {lab=VDD}
N 520 1160 520 1060 {lab=VDD}
N 420 1220 980 1220 {lab=RSTL_B}
C {devices/lab_wire.sym} 800 1220 0 0 {name=l20 sig_type=std_logic lab=RSTL_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1280 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, drives MREFP gate} 1140 1270 0 0 0.2 0.2 {}
N 980 1220 980 1280 {lab=RSTL_B}
N 1020 1250 1020 1220 {lab=RSTL_G}
N 1020 1310 1020 1380 {lab=VSS}
N 1020 1280 1120 1280 {lab=VSS}
N 1120 1280 1120 1380 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1160 0 0 {name=MP4 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1140 1150 0 0 0.2 0.2 {}
N 980 1220 980 1160 {lab=RSTL_B}
N 1020 1190 1020 1220 {lab=RSTL_G}
N 1020 1060 1020 1130 {lab=VDD}
N 1020 1160 1120 1160 {lab=VDD}
N 1120 1160 1120 1060 {lab=VDD}
N 1020 1220 1480 1220 {lab=RSTL_G}
C {devices/lab_pin.sym} 1480 1220 0 1 {name=l21 sig_type=std_logic lab=RSTL_G}
N 0 1480 1120 1480 {lab=VDD}
C {devices/lab_pin.sym} 0 1480 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 0 1800 1120 1800 {lab=VSS}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 0 1640 380 1640 {lab=SEL}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, 1.8 fF on the sequencer} 540 1690 0 0 0.2 0.2 {}
N 380 1640 380 1700 {lab=SEL}
N 420 1670 420 1640 {lab=SEL_B}
N 420 1730 420 1800 {lab=VSS}
N 420 1700 520 1700 {lab=VSS}
N 520 1700 520 1800 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1580 0 0 {name=MP5 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 540 1570 0 0 0.2 0.2 {}
N 380 1640 380 1580 {lab=SEL}
N 420 1610 420 1640 {lab=SEL_B}
N 420 1480 420 1550 {lab=VDD}
N 420 1580 520 1580 {lab=VDD}
N 520 1580 520 1480 {lab=VDD}
N 420 1640 980 1640 {lab=SEL_B}
C {devices/lab_wire.sym} 800 1640 0 0 {name=l24 sig_type=std_logic lab=SEL_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, full VDD on MSEL gate} 1140 1690 0 0 0.2 0.2 {}
N 980 1640 980 1700 {lab=SEL_B}
N 1020 1670 1020 1640 {lab=SEL_G}
N 1020 1730 1020 1800 {lab=VSS}
N 1020 1700 1120 1700 {lab=VSS}
N 1120 1700 1120 1800 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1580 0 0 {name=MP6 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1140 1570 0 0 0.2 0.2 {}
N 980 1640 980 1580 {lab=SEL_B}
N 1020 1610 1020 1640 {lab=SEL_G}
N 1020 1480 1020 1550 {lab=VDD}
N 1020 1580 1120 1580 {lab=VDD}
N 1120 1580 1120 1480 {lab=VDD}
N 1020 1640 1480 1640 {lab=SEL_G}
C {devices/lab_pin.sym} 1480 1640 0 1 {name=l25 sig_type=std_logic lab=SEL_G}
N 0 1900 1120 1900 {lab=VDD}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 0 2220 1120 2220 {lab=VSS}
C {devices/lab_pin.sym} 0 2220 0 0 {name=l27 sig_type=std_logic lab=VSS}
N 0 2060 380 2060 {lab=WIDE}
C {sky130_fd_pr/nfet_01v8.sym} 400 2120 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, static pin, drives MTGP} 540 2110 0 0 0.2 0.2 {}
N 380 2060 380 2120 {lab=WIDE}
N 420 2090 420 2060 {lab=WIDE_B}
N 420 2150 420 2220 {lab=VSS}
N 420 2120 520 2120 {lab=VSS}
N 520 2120 520 2220 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MP7 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 540 1990 0 0 0.2 0.2 {}
N 380 2060 380 2000 {lab=WIDE}
N 420 2030 420 2060 {lab=WIDE_B}
N 420 1900 420 1970 {lab=VDD}
N 420 2000 520 2000 {lab=VDD}
N 520 2000 520 1900 {lab=VDD}
N 420 2060 980 2060 {lab=WIDE_B}
C {devices/lab_wire.sym} 800 2060 0 0 {name=l28 sig_type=std_logic lab=WIDE_B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2120 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, drives MTGN} 1140 2110 0 0 0.2 0.2 {}
N 980 2060 980 2120 {lab=WIDE_B}
N 1020 2090 1020 2060 {lab=WIDE_G}
N 1020 2150 1020 2220 {lab=VSS}
N 1020 2120 1120 2120 {lab=VSS}
N 1120 2120 1120 2220 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MP8 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1140 1990 0 0 0.2 0.2 {}
N 980 2060 980 2000 {lab=WIDE_B}
N 1020 2030 1020 2060 {lab=WIDE_G}
N 1020 1900 1020 1970 {lab=VDD}
N 1020 2000 1120 2000 {lab=VDD}
N 1120 2000 1120 1900 {lab=VDD}
N 1020 2060 1480 2060 {lab=WIDE_G}
C {devices/lab_pin.sym} 1480 2060 0 1 {name=l29 sig_type=std_logic lab=WIDE_G}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MRSTD L=0.2 W=2.25 nf=1 mult=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd=0.1289 nrs=0.1289 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {half-size dummy, takes back the release charge of MRST} 1640 -110 0 0 0.2 0.2 {}
N 1520 -130 1520 -170 {lab=PD}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l30 sig_type=std_logic lab=PD}
N 1520 -70 1520 0 {lab=PD}
N 1480 -100 1440 -100 {lab=RSTH_D}
C {devices/lab_pin.sym} 1440 -100 0 0 {name=l31 sig_type=std_logic lab=RSTH_D}
N 1520 -100 1620 -100 {lab=VRH}
N 1620 -100 1620 -300 {lab=VRH}
C {sky130_fd_pr/nfet_01v8.sym} 1600 860 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {min size, dummy edge after MRST opens} 1740 850 0 0 0.2 0.2 {}
N 1580 800 1580 860 {lab=RSTH_G}
N 1620 830 1620 800 {lab=RSTH_D}
N 1620 890 1620 960 {lab=VSS}
N 1620 860 1720 860 {lab=VSS}
N 1720 860 1720 960 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 740 0 0 {name=MP9 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L 0.2 for leakage at ff 105 C} 1740 730 0 0 0.2 0.2 {}
N 1580 800 1580 740 {lab=RSTH_G}
N 1620 770 1620 800 {lab=RSTH_D}
N 1620 640 1620 710 {lab=VDD}
N 1620 740 1720 740 {lab=VDD}
N 1720 740 1720 640 {lab=VDD}
N 1620 800 2080 800 {lab=RSTH_D}
C {devices/lab_pin.sym} 2080 800 0 1 {name=l32 sig_type=std_logic lab=RSTH_D}
