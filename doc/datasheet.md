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
| Input without clipping | 1 (see below) | | 115 | % of full scale |
| CLK | | 20 | | MHz |

The output does not clip at the top: the lane at 115% of full scale reads within 1.92% of its node ratio at tt, ss_cold, ff_hot and the twelve crossings of 1.62 and 1.98 V with -20 and 105 C (rows function_extremes, `make extremes-crossings`). The bottom of the range is clipped at five of those crossings, ff_hot among them: there the numerator's offset extrapolated from the 1 and 2% levels is +0.25% or less (below zero at three of them), the lane at 0% reads a floor of 0.17 to 0.52%, and the step from 0 to 1% reads 0.37 to 0.77% against 0.99 to 1.16% from 1 to 2% (`make linearity-crossings`, doc/crossings.md). At tt a probe on the channel extraction (wide lanes at 0, 1 and 2%, a scratch run that was not kept) read 0.82% from 0 to 1% against 1.06% from 1 to 2%, so tt is near the same edge. INL over 0 to 100% still holds 1.5% there. That case is open (signoff/pending).

## Performance

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each cell gives the figure with every block from its schematic (sch, from make schematic-results) and then the sign-off figure with the blocks from their extractions (ext, or ext* for the whole-channel benches). The model rows run on the channel's extraction only. Logic rows (logic) have no corners and are shown once. Rows named by the specification are binding; the others are rows of our own. Dynamic range is an estimate from .noise, since ngspice has no periodic noise analysis. The INL rows (inl, inl_stretch and inl_hot_low_supply) span 0 to 100% of the wide full scale: a best-fit line through twelve levels, 0, 1 and 2%, eight equal steps from 5 to 95%, and 100%. inl_hot_low_supply runs each process at 105 C and 1.62 V.

<!-- BEGIN results: generated by make docs, do not edit -->
Generated by `make docs`: ext from the sign-off run of the .ci/run of commit 6b2733b, sch from `make schematic-results` on the same sources.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | at most 5 | 2.336 sch / 2.79 ext* |  |  | pass |
| function | at most 5 | 2.336 sch / 2.79 ext* | 2.006 sch / 2.647 ext* | 2.249 sch / 2.771 ext* | pass |
| supply_current | at most 600 | 463 sch / 477.6 ext* |  |  | pass |
| inl | at most 1.5 | 1.035 sch / 1.022 ext* | 0.6685 sch / 0.8183 ext* | 0.8444 sch / 0.8498 ext* | pass |
| inl_stretch | at most 0.5 | 1.035 sch / 1.022 ext* | 0.6685 sch / 0.8183 ext* | 0.8444 sch / 0.8498 ext* | stretch, missed |
| spread wide=0 | at most 0.3 | 0.1401 sch / 0.1904 ext* |  |  | pass |
| spread wide=1 | at most 0.3 | 0.1448 sch / 0.1929 ext* |  |  | pass |
| spread_stretch wide=0 | at most 0.15 | 0.1401 sch / 0.1904 ext* |  |  | stretch, missed |
| spread_stretch wide=1 | at most 0.15 | 0.1448 sch / 0.1929 ext* |  |  | stretch, missed |
| spread_offset_only wide=0 | no limit | 0.2788 sch / 0.4354 ext* |  |  | stretch, measured |
| spread_offset_only wide=1 | no limit | 0.2726 sch / 0.4408 ext* |  |  | stretch, measured |
| range_ratio | at least 3.88, at most 4.12 | 4.018 sch / 3.995 ext | 4.08 sch / 4.055 ext | 3.945 sch / 3.924 ext | pass |
| dynamic_range | at least 48 | 50.7 sch / 51.2 ext | 50.95 sch / 51.61 ext | 50.61 sch / 51.11 ext | pass |
| settling | at most 0.25 | 0.00545 sch / 0.01286 ext* | 0.00555 sch / 0.01163 ext* | 0.0042 sch / 0.01283 ext* | pass |
| conveyor_stability | at least 60 | 75.51 sch / 74.7 ext | 81.26 sch / 80.51 ext | 70.1 sch / 69.16 ext | pass |
| memory_stability | at least 60 | 78.09 sch / 77.5 ext | 74.19 sch / 73.45 ext | 76.39 sch / 75.98 ext | pass |
| startup | at most 10 | 0.054 sch / 0.072 ext | 0.22 sch / 0.246 ext | 0.03 sch / 0.032 ext | pass |
| sequencer_bench | at most 0 | 0 logic |  |  | pass |
| sequencer_reset | at most 0 | 0 logic |  |  | pass |
| flow_setup_slack | at least 0 | 13.03 logic |  |  | pass |
| flow_hold_slack | at least 0 | 0.28 logic |  |  | pass |
| flow_violations | at most 0 | 0 logic |  |  | pass |
| function_extremes extremes=1 | at most 5 | 2.154 sch / 2.575 ext* | 1.561 sch / 2.316 ext* | 2.078 sch / 2.499 ext* | pass |
| lane_match offset_only=0 wide=0 | at most 0.3 | 0.000885 sch / 0.000393 ext* | 0.000408 sch / 0.000407 ext* | 0.00105 sch / 0.00334 ext* | pass |
| lane_match offset_only=0 wide=1 | at most 0.3 | 0.000492 sch / 0.000295 ext* | 0.00051 sch / 0.000509 ext* | 0.00105 sch / 0.00239 ext* | pass |
| select_drop | at most 100 | 48.39 sch / 49.44 ext | 45.3 sch / 52.02 ext | 56.35 sch / 52.11 ext | pass |
| readout_inl | no limit | 0.6886 sch / 0.8607 ext | 0.8429 sch / 1.151 ext | 0.2388 sch / 0.3567 ext | stretch, measured |
| memory_pattern | no limit | 0.5536 sch / 0.4634 ext | 0.2677 sch / 0.6138 ext | 0.8558 sch / 0.9173 ext | stretch, measured |
| divider_transfer | no limit | 2.41 sch / 2.402 ext | 1.991 sch / 1.984 ext | 2.974 sch / 2.966 ext | stretch, measured |
| input_excursion | no limit | 258.4 sch / 253.5 ext* | 223 sch / 216.6 ext* | 345.7 sch / 339.2 ext* | stretch, measured |
| zero_input extremes=1 | at most 0.5 | 0.1871 sch / 0.2596 ext* | 0.2496 sch / 0.3188 ext* | 0.3532 sch / 0.397 ext* | pass |
| release_step | at most 0.4 | 0.098 sch / 0.227 ext | 0.072 sch / 0.212 ext | 0.135 sch / 0.278 ext | pass |
| output_overshoot extremes=1 | at most 1 | 0.2159 sch / 0.2663 ext* | 0.1822 sch / 0.2378 ext* | 0.1329 sch / 0.2211 ext* | pass |
| output_peak extremes=1 | no limit | 115 sch / 109.9 ext* | 105 sch / 100.7 ext* | 127.4 sch / 121 ext* | stretch, measured |
| droop | no limit | 0.000446 sch / 0.000334 ext* | 3.74e-05 sch / 0.000109 ext* | 0.00367 sch / 0.00706 ext* | stretch, measured |
| readout_knee | at least 50 | 196.1 sch / 195.9 ext | 132.3 sch / 144.8 ext | 246.9 sch / 232.2 ext | pass |
| select_drop_low_supply vdd=1.62 | at most 100 |  |  | 83.48 sch / 80.53 ext | pass |
| inl_hot_low_supply temp=105 vdd=1.62 | at most 1.5 | 0.5941 sch / 0.6779 ext* | 0.3857 sch / 0.607 ext* | 0.6359 sch / 0.5909 ext* | pass |
| model_agreement | at most 0.5 | 0.1217 ext* |  |  | pass |
| model_inl | at most 1.5 | 0.9863 ext* |  |  | pass |
| model_function transistors=0 | at most 5 | 2.889 ext* |  |  | pass |

ext*: the whole channel from its extraction, the sequencer's kit buffers (sky130_fd_sc_hd__buf_2) from their SPICE netlist.

logic: a bench with no corners (the sequencer's RTL, model or routed flow), the same in every run and shown once.
<!-- END results -->

Rows that are not met stay in signoff/pending with their best figure and the attempts made on them. The one open row is the memories' own memory_readback_inl: 0.119, 0.126 and 0.107% of full scale at tt, ss_cold and ff_hot against 0.1% (drawn memories, the `.ci/run` of commit 6b2733b); see doc/failure-memories-zero-offset-hot.md. The clipped bottom of the range at five of the twelve crossings, ff_hot among them, under Operating conditions, is open too.

## Area

<!-- BEGIN areas: generated by make docs, do not edit -->
Generated by `make docs` from the cells' own sign-off runs in the .ci/run of commit 6b2733b.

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
Generated by `make docs` from the .ci/run of commit 6b2733b (tcl/plot_curves.tcl, tcl/plot_frame.tcl, layout/render_png.py).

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
