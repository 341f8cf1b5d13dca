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
SA             -----------_______________________________________________----------------------
SB             ___________-------------------------------______________________________________
SC             __________________________________________----------------______________________
OUT_EN         ____________________________________________________________--------------------
STROBE         _______________________________________________________________________________-
```

- SEL of the new lane rises half a cycle after the old lane's SEL falls, so two readouts never share the line.
- A samples I_rst with the lane at VRH and opens at the end of cycle 10. The reset switch opens at cycle 12, and B opens 30 cycles (1.5 us) later, so a delay common to both edges cancels.
- C samples I_ref with the lane at VRL and opens at the end of cycle 57, one cycle before the lane is reset again.
- The ADC samples OUT at STROBE, at the end of the 1 us output phase.

The first frame after reset carries a start-up error (0.2% to 0.55% of full scale in the first cut), so STROBE stays low through it and the benches read the second frame. With MODE = 1, C tracks only in lane 0's slot and every lane is divided by lane 0's reference; this mode shows the spread of offset subtraction alone and is not meant for operation.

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

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each cell gives the sign-off figure with the blocks from their extractions (ext, or ext* for the whole-channel benches); the schematic figures (make schematic-results) were not run for this table. Rows named by the specification are binding; the others are rows of our own. Dynamic range is an estimate from .noise, since ngspice has no periodic noise analysis.

<!-- BEGIN results: generated by make docs, do not edit -->
Generated by tcl/results_table.tcl from the .ci/run of commit 8dd2679 on a clean clone (its sequencer_bench row failed on a missing ideal model term, fixed in 81508e4; no other figure changes from that fix), build/signoff/karis. The schematic column (make schematic-results) was not run for this table, so every cell carries the sign-off figure only.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | at most 5 | 2.034 ext* |  |  | pass |
| function | at most 5 | 2.034 ext* | 1.746 ext* | 2.105 ext* | pass |
| supply_current | at most 600 | 507.2 ext* |  |  | pass |
| inl | at most 1.5 | 0.8191 ext* | 0.6893 ext* | 0.7356 ext* | pass |
| inl_stretch | at most 0.5 | 0.8191 ext* | 0.6893 ext* | 0.7356 ext* | stretch, missed |
| spread wide=0 | at most 0.3 | 0.2531 ext* |  |  | pass |
| spread wide=1 | at most 0.3 | 0.2561 ext* |  |  | pass |
| spread_stretch wide=0 | at most 0.15 | 0.2531 ext* |  |  | stretch, missed |
| spread_stretch wide=1 | at most 0.15 | 0.2561 ext* |  |  | stretch, missed |
| spread_offset_only wide=0 | no limit | 0.52 ext* |  |  | stretch, measured |
| spread_offset_only wide=1 | no limit | 0.5241 ext* |  |  | stretch, measured |
| range_ratio | at least 3.88, at most 4.12 | 3.995 ext | 4.055 ext | 3.924 ext | pass |
| dynamic_range | at least 48 | 50.7 ext | 50.73 ext | 50.76 ext | pass |
| settling | at most 0.25 | 0.0558 ext* | 0.06173 ext* | 0.05625 ext* | pass |
| conveyor_stability | at least 60 | 74.7 ext | 80.51 ext | 69.16 ext | pass |
| memory_stability | at least 60 | 80.69 ext | 70.81 ext | 79.61 ext | pass |
| startup | at most 10 | 0.072 ext | 0.246 ext | 0.032 ext | pass |
| model_agreement | at most 0.5 | 0.1797 ext* |  |  | pass |
| sequencer_reset | at most 0 | 0 ext |  |  | pass |
| flow_setup_slack | at least 0 | 13.03 ext |  |  | pass |
| flow_hold_slack | at least 0 | 0.28 ext |  |  | pass |
| flow_violations | at most 0 | 0 ext |  |  | pass |
| function_extremes extremes=1 | at most 5 | 1.565 ext* | 1.408 ext* | 1.637 ext* | pass |
| lane_match offset_only=0 wide=0 | at most 0.3 | 0.000491 ext* | 0.000407 ext* | 0.000764 ext* | pass |
| lane_match offset_only=0 wide=1 | at most 0.3 | 0.000688 ext* | 0.000509 ext* | 0.000859 ext* | pass |
| select_drop | at most 100 | 49.44 ext | 52.02 ext | 52.11 ext | pass |
| readout_inl | no limit | 0.8607 ext | 1.151 ext | 0.3567 ext | stretch, measured |
| memory_pattern | no limit | 0.3278 ext | 0.4414 ext | 1.152 ext | stretch, measured |
| divider_transfer | no limit | 2.402 ext | 1.984 ext | 2.966 ext | stretch, measured |
| input_excursion | no limit | 356.3 ext* | 381.1 ext* | 472.2 ext* | stretch, measured |
| model_inl | at most 1.5 | 1.008 ext* |  |  | pass |
| model_function transistors=0 | at most 5 | 2.07 ext* |  |  | pass |
| zero_input extremes=1 | at most 0.5 | 0.1545 ext* | 0.145 ext* | 1.21 ext* | fail |
| release_step | at most 0.4 | 0.227 ext | 0.212 ext | 0.278 ext | pass |
| output_overshoot extremes=1 | at most 1 | 0.2655 ext* | 0.25 ext* | 0.0592 ext* | pass |
| output_peak extremes=1 | no limit | 109.3 ext* | 100.1 ext* | 120.6 ext* | stretch, measured |
| droop | no limit | 0.000141 ext* | 0.000997 ext* | 0.0094 ext* | stretch, measured |
| readout_knee | at least 50 | 195.9 ext | 144.8 ext | 232.2 ext | pass |
| select_drop_low_supply vdd=1.62 | at most 100 |  |  | 80.53 ext | pass |

ext*: the whole channel from its extraction, the sequencer's kit buffers (sky130_fd_sc_hd__buf_2) from their SPICE netlist.
<!-- END results -->

Rows that are not met stay in signoff/pending with their best figure and the attempts made on them.

## Area

<!-- BEGIN areas: generated by make docs, do not edit -->
Generated by tcl/doc_tables.tcl from the cells' own sign-off runs in the .ci/run of commit 8dd2679 on a clean clone (its sequencer_bench row failed on a missing ideal model term, fixed in 81508e4; no other figure changes from that fix).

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
Generated from the .ci/run of commit 8dd2679 on a clean clone by tcl/plot_curves.tcl, tcl/plot_frame.tcl and layout/render_png.py.

Output and distance from the best-fit line against input, both ranges, three corners (wide range from the linearity bench, narrow range from the two frame benches):

![transfer](plots/transfer.png)

Lane 1 against the four-lane mean for each of the eight mismatch seeds of the spread bench, with triple sampling and with offset subtraction alone:

![spread](plots/spread.png)

Output around the settling bench's second output phase, 95% after 5% (order 1) and 5% after 95% (order 2):

![settling](plots/settling.png)

One frame at tt, lanes at 20, 40, 60 and 80% of narrow full scale:

![frame](plots/frame_tt.png)

The whole channel as drawn:

![layout](plots/channel_layout.png)
<!-- END curves -->
