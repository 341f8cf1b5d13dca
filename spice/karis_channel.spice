* KARIS channel: four lanes, conveyor, memories, divider and bias

.subckt karis_channel VDD VSS VRH VRL IREF WIDE PD0 PD1 PD2 PD3
+ RSTH_N0 RSTH_N1 RSTH_N2 RSTH_N3 RSTL_N0 RSTL_N1 RSTL_N2 RSTL_N3
+ SEL0 SEL1 SEL2 SEL3 SA SB SC OUT_EN OUT FS

* LANES
xlane0 VDD VSS PD0 VRH VRL line RSTH_N0 RSTL_N0 SEL0 WIDE karis_lane
xlane1 VDD VSS PD1 VRH VRL line RSTH_N1 RSTL_N1 SEL1 WIDE karis_lane
xlane2 VDD VSS PD2 VRH VRL line RSTH_N2 RSTL_N2 SEL2 WIDE karis_lane
xlane3 VDD VSS PD3 VRH VRL line RSTH_N3 RSTL_N3 SEL3 WIDE karis_lane

* DUMMY LANES
* One at each end of the row, so that lanes 0 and 3 see the neighbours of lanes 1 and 2.
* They stay in reset, unselected and narrow.
xlane_dummy_left VDD VSS pd_dummy_left VRH VRL line VSS VDD VSS VSS karis_lane
xlane_dummy_right VDD VSS pd_dummy_right VRH VRL line VSS VDD VSS VSS karis_lane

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

.ends karis_channel
