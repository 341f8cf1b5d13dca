* KARIS channel: four lanes, conveyor, memories, divider and bias

.subckt karis_channel VDD VSS VRH VRL IREF WIDE PD0 PD1 PD2 PD3
+ RSTH_N0 RSTH_N1 RSTH_N2 RSTH_N3 RSTL_N0 RSTL_N1 RSTL_N2 RSTL_N3
+ SEL0 SEL1 SEL2 SEL3 SA SB SC OUT_EN OUT FS

* LANES
xlane0 VDD VSS PD0 VRH VRL line RSTH_N0 RSTL_N0 SEL0 WIDE karis_lane
xlane1 VDD VSS PD1 VRH VRL line RSTH_N1 RSTL_N1 SEL1 WIDE karis_lane
xlane2 VDD VSS PD2 VRH VRL line RSTH_N2 RSTL_N2 SEL2 WIDE karis_lane
xlane3 VDD VSS PD3 VRH VRL line RSTH_N3 RSTL_N3 SEL3 WIDE karis_lane

* CONVEYOR
* XS senses the line at the lanes and DS closes the source loop; both exist as ports
* only so that the loop bench can open each loop.
xconveyor VDD VSS line vy mem_in ibc line conveyor_d conveyor_d karis_conveyor

* MEMORIES
* LOOP_S and CASC_D/CASC_G are cell A's loop-break pairs, closed here.
xmemories VDD VSS mem_in num den SA SB SC OUT_EN ibm mem_in memory_cascode memory_cascode karis_memories

* DIVIDER AND BIAS
xdivider VDD VSS num den unit OUT ibd karis_divider
xbias VDD VSS IREF VRH vy unit FS ibc ibm ibd karis_bias

* ESTIMATED WIRE LOADS
* Estimates for routes not yet drawn, at about 0.2 fF/um with fringe; they go once the
* channel is laid out and extracted.
cwire_line line VSS 50f
cwire_in mem_in VSS 20f
cwire_num num VSS 15f
cwire_den den VSS 15f
cwire_unit unit VSS 15f
cwire_vy vy VSS 25f
cwire_out OUT VSS 20f
cwire_fs FS VSS 20f
cwire_pd0 PD0 VSS 5f
cwire_pd1 PD1 VSS 5f
cwire_pd2 PD2 VSS 5f
cwire_pd3 PD3 VSS 5f
cwire_rsth0 RSTH_N0 VSS 20f
cwire_rsth1 RSTH_N1 VSS 20f
cwire_rsth2 RSTH_N2 VSS 20f
cwire_rsth3 RSTH_N3 VSS 20f
cwire_rstl0 RSTL_N0 VSS 20f
cwire_rstl1 RSTL_N1 VSS 20f
cwire_rstl2 RSTL_N2 VSS 20f
cwire_rstl3 RSTL_N3 VSS 20f
cwire_sel0 SEL0 VSS 20f
cwire_sel1 SEL1 VSS 20f
cwire_sel2 SEL2 VSS 20f
cwire_sel3 SEL3 VSS 20f
cwire_sa SA VSS 30f
cwire_sb SB VSS 30f
cwire_sc SC VSS 30f
cwire_out_en OUT_EN VSS 30f
.ends karis_channel
