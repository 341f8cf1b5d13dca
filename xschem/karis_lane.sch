v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=PD}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=VRH}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VRL}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=LINE}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=RSTH_N}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=RSTL_N}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=SEL}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=WIDE}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MREAD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1_t sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 180 0 0 1 {name=l1_g sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l1_b sig_type=std_logic lab=VSS}
T {min L, velocity saturation, 241 uA at 1.5 V tt} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=MSEL L=0.15 W=6.25 nf=1 mult=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 nrd=0.0464 nrs=0.0464 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l2_t sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 520 0 0 1 {name=l2_g sig_type=std_logic lab=SEL_G}
C {devices/lab_pin.sym} 560 30 0 0 {name=l2_s sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 560 0 0 0 {name=l2_b sig_type=std_logic lab=VSS}
T {lvt, drop under 100 mV at ff, 105 C, 1.62 V, drop also flattens gm at top} 580 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=MRST L=0.2 W=4.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l3_t sig_type=std_logic lab=VRH}
C {devices/lab_pin.sym} 860 0 0 1 {name=l3_g sig_type=std_logic lab=RSTH_G}
C {devices/lab_pin.sym} 900 30 0 0 {name=l3_s sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 900 0 0 0 {name=l3_b sig_type=std_logic lab=VRH}
T {W for 0.77 kOhm like the VRL pair, L 0.2 cuts leakage} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1220 0 0 0 {name=MREF L=0.5 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l4_t sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l4_g sig_type=std_logic lab=RSTL_B}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l4_s sig_type=std_logic lab=VRL}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l4_b sig_type=std_logic lab=VSS}
T {native, conducts at 1.1 V at ss_cold, 0.68 kOhm with MREFP} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MREFP L=0.2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l5_t sig_type=std_logic lab=VRL}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l5_g sig_type=std_logic lab=RSTL_G}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l5_s sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l5_b sig_type=std_logic lab=VRH}
T {holds R at hot and low VDD, L 0.2 cuts leakage} 1600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1900 0 0 0 {name=MTGN L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l6_t sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l6_g sig_type=std_logic lab=WIDE_G}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l6_s sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l6_b sig_type=std_logic lab=VSS}
T {native, low half of the TG, off with gate at 0 V} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MTGP L=0.2 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l7_t sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 180 200 0 1 {name=l7_g sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7_s sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l7_b sig_type=std_logic lab=VDD}
T {high half of the TG, L 0.2 for leakage} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MTIE L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l8_t sig_type=std_logic lab=VRH}
C {devices/lab_pin.sym} 520 200 0 1 {name=l8_g sig_type=std_logic lab=WIDE_G}
C {devices/lab_pin.sym} 560 230 0 0 {name=l8_s sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 560 200 0 0 {name=l8_b sig_type=std_logic lab=VDD}
T {long L, holds the range MIM at VRH when narrow} 580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 200 0 0 {name=CBASE model=cap_mim_m3_1 W=21.06 L=21.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 170 0 0 {name=l9_t sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 880 230 0 0 {name=l9_b sig_type=std_logic lab=VSS}
T {0.90 pF base, dominates the node} 920 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 200 0 0 {name=CRANGE1 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l10_t sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l10_b sig_type=std_logic lab=VSS}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 200 0 0 {name=CRANGE2 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l11_t sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l11_b sig_type=std_logic lab=VSS}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 1600 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=CRANGE3 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l12_t sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l12_b sig_type=std_logic lab=VSS}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CRANGE4 model=cap_mim_m3_1 W=20.38 L=20.38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l13_t sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 200 430 0 0 {name=l13_b sig_type=std_logic lab=VSS}
T {quarter of the range charge, ratio 4.0 at tt on the extraction} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 0 {name=l14_t sig_type=std_logic lab=RSTH_B}
C {devices/lab_pin.sym} 520 400 0 1 {name=l14_g sig_type=std_logic lab=RSTH_N}
C {devices/lab_pin.sym} 560 430 0 0 {name=l14_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=l14_b sig_type=std_logic lab=VSS}
T {min size, 1.8 fF on the sequencer} 580 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=MP1 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 370 0 0 {name=l15_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 400 0 1 {name=l15_g sig_type=std_logic lab=RSTH_N}
C {devices/lab_pin.sym} 900 430 0 0 {name=l15_s sig_type=std_logic lab=RSTH_B}
C {devices/lab_pin.sym} 900 400 0 0 {name=l15_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 920 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l16_t sig_type=std_logic lab=RSTH_G}
C {devices/lab_pin.sym} 1200 400 0 1 {name=l16_g sig_type=std_logic lab=RSTH_B}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l16_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l16_b sig_type=std_logic lab=VSS}
T {min size, MRST gate near 10 fF} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MP2 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l17_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 400 0 1 {name=l17_g sig_type=std_logic lab=RSTH_B}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l17_s sig_type=std_logic lab=RSTH_G}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l17_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1600 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l18_t sig_type=std_logic lab=RSTL_B}
C {devices/lab_pin.sym} 1880 400 0 1 {name=l18_g sig_type=std_logic lab=RSTL_N}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l18_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l18_b sig_type=std_logic lab=VSS}
T {min size, drives MREF gate} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MP3 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l19_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 600 0 1 {name=l19_g sig_type=std_logic lab=RSTL_N}
C {devices/lab_pin.sym} 220 630 0 0 {name=l19_s sig_type=std_logic lab=RSTL_B}
C {devices/lab_pin.sym} 220 600 0 0 {name=l19_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 600 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l20_t sig_type=std_logic lab=RSTL_G}
C {devices/lab_pin.sym} 520 600 0 1 {name=l20_g sig_type=std_logic lab=RSTL_B}
C {devices/lab_pin.sym} 560 630 0 0 {name=l20_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l20_b sig_type=std_logic lab=VSS}
T {min size, drives MREFP gate} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 600 0 0 {name=MP4 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l21_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 600 0 1 {name=l21_g sig_type=std_logic lab=RSTL_B}
C {devices/lab_pin.sym} 900 630 0 0 {name=l21_s sig_type=std_logic lab=RSTL_G}
C {devices/lab_pin.sym} 900 600 0 0 {name=l21_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 600 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l22_t sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l22_g sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l22_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l22_b sig_type=std_logic lab=VSS}
T {min size, 1.8 fF on the sequencer} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MP5 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l23_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l23_g sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l23_s sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l23_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1600 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 0 {name=l24_t sig_type=std_logic lab=SEL_G}
C {devices/lab_pin.sym} 1880 600 0 1 {name=l24_g sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l24_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l24_b sig_type=std_logic lab=VSS}
T {min size, full VDD on MSEL gate} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MP6 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l25_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 800 0 1 {name=l25_g sig_type=std_logic lab=SEL_B}
C {devices/lab_pin.sym} 220 830 0 0 {name=l25_s sig_type=std_logic lab=SEL_G}
C {devices/lab_pin.sym} 220 800 0 0 {name=l25_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 800 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 0 {name=l26_t sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 520 800 0 1 {name=l26_g sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 560 830 0 0 {name=l26_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 800 0 0 {name=l26_b sig_type=std_logic lab=VSS}
T {min size, static pin, drives MTGP} 580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 800 0 0 {name=MP7 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l27_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 800 0 1 {name=l27_g sig_type=std_logic lab=WIDE}
C {devices/lab_pin.sym} 900 830 0 0 {name=l27_s sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 900 800 0 0 {name=l27_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 800 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l28_t sig_type=std_logic lab=WIDE_G}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l28_g sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 1240 830 0 0 {name=l28_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l28_b sig_type=std_logic lab=VSS}
T {min size, drives MTGN} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 800 0 0 {name=MP8 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 0 {name=l29_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 800 0 1 {name=l29_g sig_type=std_logic lab=WIDE_B}
C {devices/lab_pin.sym} 1580 830 0 0 {name=l29_s sig_type=std_logic lab=WIDE_G}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l29_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C, W for balanced edges} 1600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MRSTD L=0.2 W=2.25 nf=1 mult=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nrd=0.1289 nrs=0.1289 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l30_t sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 180 1000 0 1 {name=l30_g sig_type=std_logic lab=RSTH_D}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l30_s sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l30_b sig_type=std_logic lab=VRH}
T {half-size dummy, takes back the release charge of MRST} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1000 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 0 {name=l31_t sig_type=std_logic lab=RSTH_D}
C {devices/lab_pin.sym} 520 1000 0 1 {name=l31_g sig_type=std_logic lab=RSTH_G}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l31_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l31_b sig_type=std_logic lab=VSS}
T {min size, dummy edge after MRST opens} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1000 0 0 {name=MP9 L=0.2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=l32_t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l32_g sig_type=std_logic lab=RSTH_G}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l32_s sig_type=std_logic lab=RSTH_D}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l32_b sig_type=std_logic lab=VDD}
T {L 0.2 for leakage at ff 105 C} 920 1040 0 0 0.2 0.2 {}
T {MRST and MREFP sit in one n-well tied to VRH, so their on resistance does not move with VDD.} 200 1150 0 0 0.3 0.3 {}
T {The range MIMs are sized so that the drawn lane, extracted, gives a ratio of 4.0 at tt.} 200 1200 0 0 0.3 0.3 {}
