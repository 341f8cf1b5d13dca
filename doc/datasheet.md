# KARIS datasheet

KARIS is a four-lane optical power monitor channel on SKY130, designed at transistor level. Each lane integrates its monitor photodiode's current on a capacitive node that drives a minimum-length nfet_01v8 readout in velocity saturation. The readout current is sampled at the 1.5 V reset level, after 1.5 us of integration and at the 1.1 V reference level, and one shared conveyor, memory bank and divider give

    I_OUT = I_FS (I_rst - I_ph) / (I_rst - I_ref)

so the readout's gain and offset cancel and every lane shares the same conveyor, memory and divider errors. The output is a current into the monitor ADC's input, with a copy of I_FS on its own pin for the ADC's reference. There is no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRH | input | reset level, 1.5 V, also the bias block's replica level |
| VRL | input | reference level, 1.1 V |
| IREF | input | reference current, 10 uA into the pin |
| WIDE | input | range: low narrow, high wide (range capacitor on every node) |
| PD0 to PD3 | input | photodiode cathodes (anode to VSS) |
| RSTH_N0 to RSTH_N3 | input | low: the lane's node is held at VRH |
| RSTL_N0 to RSTL_N3 | input | low: the lane's node is taken to VRL |
| SEL0 to SEL3 | input | the lane's readout on the shared line |
| SA, SB, SC | input | memory A, B or C tracks while high |
| OUT_EN | input | kept for the sequencer's interface; the memories drive the divider whenever they hold |
| OUT | output | I_OUT into the ADC input (the benches load it with 50 kOhm and 1 pF) |
| FS | output | copy of I_FS, about 10 uA, into the ADC reference (same load) |

The sequencer (rtl/karis_sequencer.sv, synthesised on sky130_fd_sc_hd) drives every control input from CLK, RST_N and MODE, and gives LANE[1:0] and STROBE to the ADC.

| Sequencer pin | Direction | Description |
|---|---|---|
| CLK | input | 20 MHz |
| RST_N | input | asynchronous reset, low active |
| MODE | input | 0: triple sampling; 1: offset subtraction alone (C sampled in lane 0's slot only) |
| RSTH_N[3:0], RSTL_N[3:0], SEL[3:0], SA, SB, SC, OUT_EN | output | to the channel |
| LANE[1:0] | output | the lane whose result is on OUT |
| STROBE | output | high in the last cycle of each output phase, from the second frame after reset |

## Timing

A frame is 16 us, one 4 us slot (80 cycles of 50 ns) for each lane in turn. Between its slots a lane is held at VRH. One slot, cycles from its start (a high level is drawn as `-`):

```
cycle          0         10        20        30        40        50        60        70
SEL[n]         --------------------------------------------------------------------------------
RSTH_N[n]      ____________-----------------------------------------------_____________________
RSTL_N[n]      -------------------------------------------_______________----------------------
SA             -----------______________________________________________-----------------------
SB             ___________-------------------------------______________________________________
SC             __________________________________________---------------_______________________
OUT_EN         ____________________________________________________________--------------------
STROBE         _______________________________________________________________________________-
```

- SEL of the new lane rises half a cycle after the old lane's SEL falls, so two readouts never share the line.
- A samples I_rst with the lane at VRH and opens at the end of cycle 10. The reset switch opens at cycle 12, and B opens 30 cycles (1.5 us) later, so a delay common to both edges cancels.
- C samples I_ref with the lane at VRL and opens at the end of cycle 56, one cycle before the reference switch opens.
- The ADC samples OUT at STROBE, at the end of the 1 us output phase.

The first frame after reset carries a start-up error, so STROBE stays low through it and the benches read the second frame. With MODE = 1, C tracks only in lane 0's slot and every lane is divided by lane 0's reference; this mode shows the spread of offset subtraction alone and is not meant for operation.

WIDE is a static pin. Every run here holds it through the whole run; a change in the middle of a frame was not simulated, so the frame in which it changes should be discarded.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 105 | C |
| VRH, VRL (20 Ohm source, decoupled) | | 1.5, 1.1 | | V |
| IREF | | 10 | | uA |
| Photodiode capacitance | | 0.2 | | pF |
| Full-scale photocurrent over 1.5 us, narrow / wide | | 0.30 / 1.21 | | uA |
| Input without clipping | 0 | | 115 | % of full scale |
| CLK | | 20 | | MHz |

## Performance

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each cell gives the figure with every block from its schematic (sch, from make schematic-results) and then the sign-off figure with the blocks from their extractions (ext, or ext* for the whole-channel benches). The model rows run on the channel's extraction only. Logic rows (logic) have no corners and are shown once. Rows named by the specification are binding; the others are rows of our own. Dynamic range is an estimate from .noise, since ngspice has no periodic noise analysis.

<!-- BEGIN results: generated by make docs, do not edit -->
Generated by `make docs`: ext from the sign-off run of the .ci/run of commit 11239cf, sch from `make schematic-results` on the same sources.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | at most 5 | 1.921 sch / 1.995 ext* |  |  | pass |
| function | at most 5 | 1.921 sch / 1.995 ext* | 1.586 sch / 1.757 ext* | 1.851 sch / 1.858 ext* | pass |
| supply_current | at most 600 | 489.7 sch / 504.7 ext* |  |  | pass |
| inl | at most 1.5 | 0.8289 sch / 0.82 ext* | 0.5429 sch / 0.6898 ext* | 0.7456 sch / 0.7278 ext* | pass |
| inl_stretch | at most 0.5 | 0.8289 sch / 0.82 ext* | 0.5429 sch / 0.6898 ext* | 0.7456 sch / 0.7278 ext* | stretch, missed |
| spread wide=0 | at most 0.3 | 0.1439 sch / 0.235 ext* |  |  | pass |
| spread wide=1 | at most 0.3 | 0.1486 sch / 0.2309 ext* |  |  | pass |
| spread_stretch wide=0 | at most 0.15 | 0.1439 sch / 0.235 ext* |  |  | stretch, missed |
| spread_stretch wide=1 | at most 0.15 | 0.1486 sch / 0.2309 ext* |  |  | stretch, missed |
| spread_offset_only wide=0 | no limit | 0.2623 sch / 0.5051 ext* |  |  | stretch, measured |
| spread_offset_only wide=1 | no limit | 0.2575 sch / 0.5183 ext* |  |  | stretch, measured |
| range_ratio | at least 3.88, at most 4.12 | 4.018 sch / 3.995 ext | 4.08 sch / 4.055 ext | 3.945 sch / 3.924 ext | pass |
| dynamic_range | at least 48 | 50.42 sch / 50.91 ext | 50.35 sch / 50.78 ext | 49.96 sch / 50.45 ext | pass |
| settling | at most 0.25 | 0.01115 sch / 0.0564 ext* | 0.01285 sch / 0.06159 ext* | 0.01191 sch / 0.07039 ext* | pass |
| conveyor_stability | at least 60 | 75.51 sch / 74.7 ext | 81.26 sch / 80.51 ext | 70.1 sch / 69.16 ext | pass |
| memory_stability | at least 60 | 77.71 sch / 77.49 ext | 71.1 sch / 70.6 ext | 76.3 sch / 76.41 ext | pass |
| startup | at most 10 | 0.054 sch / 0.072 ext | 0.22 sch / 0.246 ext | 0.03 sch / 0.032 ext | pass |
| sequencer_bench | at most 0 | 0 logic |  |  | pass |
| sequencer_reset | at most 0 | 0 logic |  |  | pass |
| flow_setup_slack | at least 0 | 13.03 logic |  |  | pass |
| flow_hold_slack | at least 0 | 0.28 logic |  |  | pass |
| flow_violations | at most 0 | 0 logic |  |  | pass |
| function_extremes extremes=1 | at most 5 | 1.45 sch / 1.476 ext* | 1.188 sch / 1.422 ext* | 1.496 sch / 1.682 ext* | pass |
| lane_match offset_only=0 wide=0 | at most 0.3 | 0.00059 sch / 0.000491 ext* | 0.000408 sch / 0.000407 ext* | 0.000765 sch / 0.000764 ext* | pass |
| lane_match offset_only=0 wide=1 | at most 0.3 | 0.000689 sch / 0.000884 ext* | 0.000408 sch / 0.000611 ext* | 0.000861 sch / 0.000859 ext* | pass |
| select_drop | at most 100 | 48.39 sch / 49.44 ext | 45.3 sch / 52.02 ext | 56.35 sch / 52.11 ext | pass |
| readout_inl | no limit | 0.6886 sch / 0.8607 ext | 0.8429 sch / 1.151 ext | 0.2388 sch / 0.3567 ext | stretch, measured |
| memory_pattern | no limit | 0.3417 sch / 0.3386 ext | 0.1923 sch / 0.4368 ext | 0.7345 sch / 1.156 ext | stretch, measured |
| divider_transfer | no limit | 2.41 sch / 2.402 ext | 1.991 sch / 1.984 ext | 2.974 sch / 2.966 ext | stretch, measured |
| input_excursion | no limit | 354 sch / 366.2 ext* | 365.6 sch / 384.3 ext* | 563.9 sch / 574.8 ext* | stretch, measured |
| zero_input extremes=1 | at most 0.5 | 0.1292 sch / 0.1479 ext* | 0.1289 sch / 0.1488 ext* | 0.3112 sch / 0.2747 ext* | pass |
| release_step | at most 0.4 | 0.098 sch / 0.227 ext | 0.072 sch / 0.212 ext | 0.135 sch / 0.278 ext | pass |
| output_overshoot extremes=1 | at most 1 | 0.2154 sch / 0.2685 ext* | 0.2062 sch / 0.2523 ext* | 0.0861 sch / 0.1967 ext* | pass |
| output_peak extremes=1 | no limit | 115 sch / 109.3 ext* | 104.9 sch / 100.1 ext* | 128 sch / 120.9 ext* | stretch, measured |
| droop | no limit | 0.000397 sch / 0.000154 ext* | 0.000173 sch / 0.000997 ext* | 0.00421 sch / 0.00836 ext* | stretch, measured |
| readout_knee | at least 50 | 196.1 sch / 195.9 ext | 132.3 sch / 144.8 ext | 246.9 sch / 232.2 ext | pass |
| select_drop_low_supply vdd=1.62 | at most 100 |  |  | 83.48 sch / 80.53 ext | pass |
| model_agreement | at most 0.5 | 0.172 ext* |  |  | pass |
| model_inl | at most 1.5 | 1.007 ext* |  |  | pass |
| model_function transistors=0 | at most 5 | 2.021 ext* |  |  | pass |

ext*: the whole channel from its extraction, the sequencer's kit buffers (sky130_fd_sc_hd__buf_2) from their SPICE netlist.

logic: a bench with no corners (the sequencer's RTL, model or routed flow), the same in every run and shown once.
<!-- END results -->

Rows that are not met stay in signoff/pending with their best figure and the attempts made on them. The one open row is the memories' own memory_readback_inl: 0.146, 0.108 and 0.164% of full scale at tt, ss_cold and ff_hot against 0.1% (drawn memories, the `.ci/run` of commit 11239cf); see doc/failure-memories-zero-offset-hot.md.

## Area

<!-- BEGIN areas: generated by make docs, do not edit -->
Generated by `make docs` from the cells' own sign-off runs in the .ci/run of commit 11239cf.

| Cell | Area (um2) |
|---|---|
| karis_lane | 4758 |
| karis_conveyor | 7780 |
| karis_memories | 16532 |
| karis_divider | 6105 |
| karis_bias | 3726 |
| karis_channel | 86123 |
<!-- END areas -->

## Curves

<!-- BEGIN curves: generated by make docs, do not edit -->
Generated by `make docs` from the .ci/run of commit 11239cf (tcl/plot_curves.tcl, tcl/plot_frame.tcl, layout/render_png.py).

Output and distance from the best-fit line against input, both ranges, three corners (wide range from the linearity bench, narrow range from the two frame benches):

![transfer](plots/transfer.png)

Lane 1 against the four-lane mean for each of the eight mismatch seeds of the spread bench, with triple sampling and with offset subtraction alone:

![spread](plots/spread.png)

Output in the settling bench's second output phase, 95% after 5% (order 1) and 5% after 95% (order 2):

![settling](plots/settling.png)

One frame at tt, lanes at 20, 40, 60 and 80% of narrow full scale, read in its second frame:

![frame](plots/frame_tt.png)

The whole channel as drawn (layout/karis_channel.tcl):

![layout](plots/channel_layout.png)
<!-- END curves -->
