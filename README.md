# KARIS

KARIS is a four-lane optical power monitor channel for a co-packaged optical-link transceiver, designed at transistor level on SKY130. Each lane integrates its monitor photodiode's charge on a capacitive node, which drives the gate of a minimum-length nfet_01v8 working in velocity saturation. The readout current is sampled three times in the lane's slot (at the 1.5 V reset level, after 1.5 us of integration, and at the 1.1 V reference level), and one shared conveyor, memory bank and divider form

    I_OUT = I_FS (I_rst - I_ph) / (I_rst - I_ref)

so the readout's gain and offset cancel and every lane sees the same shared errors. The channel has no trim.

## Block diagram

```
 PD0..PD3      karis_lane x4 (+2 dummies)   karis_conveyor       karis_memories          karis_divider
 (0.2 pF   ->  reset pfet and dummy,    --> X held at VY     --> A holds I_rst      NUM  I_FS*NUM/DEN --> OUT
  bench        reference switch to VRL,     LINE  regulated      B stores I_ph       --->  weak-inversion      (50 kOhm
  model)       readout, select, MIMs,       cascode, Z = X/10    C stores I_ref      DEN   translinear loop    and 1 pF)
               range gate
 IREF, VRH --> karis_bias: VY from a readout replica, UNIT (I_FS), FS (copy of I_FS for the ADC), block bias currents
 karis_sequencer (SystemVerilog, 20 MHz, in ngspice through d_cosim): RSTH_N, RSTL_N, SEL, SA, SB, SC, OUT_EN
```

| Cell | Schematic | Layout | Ports |
|---|---|---|---|
| karis_lane | xschem/karis_lane.sch | layout/karis_lane.tcl | VDD VSS PD VRH VRL LINE RSTH_N RSTL_N SEL WIDE |
| karis_conveyor | xschem/karis_conveyor.sch | layout/karis_conveyor.tcl | VDD VSS X Y Z IBC XS D DS |
| karis_memories | xschem/karis_memories.sch | layout/karis_memories.tcl | VDD VSS IN NUM DEN SA SB SC OUT_EN IBM LOOP_S CASC_D CASC_G |
| karis_divider | xschem/karis_divider.sch | layout/karis_divider.tcl | VDD VSS NUM DEN UNIT OUT IBD |
| karis_bias | xschem/karis_bias.sch | layout/karis_bias.tcl | VDD VSS IREF VRH VY UNIT FS IBC IBM IBD |
| karis_channel | spice/karis_channel.spice | layout/karis_channel.tcl | VDD VSS VRH VRL IREF WIDE PD0..PD3 RSTH_N0..3 RSTL_N0..3 SEL0..3 SA SB SC OUT_EN OUT FS |
| karis_sequencer | rtl/karis_sequencer.sv | | CLK RST_N MODE RSTH_N[3:0] RSTL_N[3:0] SEL[3:0] SA SB SC OUT_EN LANE[1:0] STROBE |

XS, DS, LOOP_S and CASC_D/CASC_G are loop-break pairs, tied at the top level, that let the stability benches open each feedback loop. FS is a copy of the full-scale current on a pin of its own, as a monitor ADC would use it for its ratiometric reference; every bench that needs I_FS reads it there. In every whole-channel bench the sequencer runs in ngspice's d_cosim (Verilator), and its outputs reach the channel through dac_bridge elements and sky130_fd_sc_hd__buf_2 cells (spice/karis_sequencer_io.spice).

## Layout

Every cell is drawn by a short Magic Tcl script in layout/ that places the kit's device generators and wires them by hand, on the primitives of layout/draw.tcl; `make layout` writes the GDS into build/layout/. The lanes abut on their own width with a dummy lane at each end, so that every lane sees the same neighbours; LINE runs on a metal4 bus along the lane row into the conveyor's X; control lines enter the lanes from below and PD leaves from the top, so no control line crosses a PD wire. The divider's loop is an ABCD DCBA row with end dummies, the three memory cells stand between dummy columns with B in the middle, the conveyor's source array has its Z copy at the centre and its regulated cascode sits in its own p-well on deep n-well. Every block's pins are on its bottom edge, where layout/karis_channel.tcl joins them on metal3 buses in a routing channel below the row.

| Cell | Area (um2) |
|---|---|
| karis_lane (each of six) | 4758 |
| karis_conveyor | 7780 |
| karis_memories | 16532 |
| karis_divider | 6105 |
| karis_bias | 3726 |
| karis_channel, all of it | 86123 |

Areas are CELL.area_um2 of each cell's own configuration in signoff/ (signoff's LVS check), from the same run. Each drawn cell passes DRC (the kit's KLayout deck and Magic's full rules) and LVS in its own configuration of kind analog, with one binding row on that block alone. The whole-channel benches of signoff/karis.toml run on the channel's flat extraction, capacitance only. Magic extracts every finger as a device of its own, so `make pex` joins the parallel fingers of each extraction (tcl/merge_fingers.tcl) before it is simulated: at tt a frame took 135 s of CPU with the fingers apart and 80 s joined, with the same figures to 0.001% of full scale (build/integ/frame_cpu and build/pexexp/frame, lanes, conveyor, divider and bias drawn). A joined device takes one mismatch draw for its whole width, as the schematic's device does.

## Results

The table is made by `tclsh tcl/results_table.tcl RUN_FOLDER` from the spec/values.csv and report.json of the sign-off run of `.ci/run` on a clean clone of commit afd3d8b. The figure in each cell carries the view signoff gives it: "ext" where every cell of the bench came from its extraction, "sch" where any did not. The whole-channel rows run on the channel's extraction, but signoff marks them "sch" because the sequencer's kit buffers (sky130_fd_sc_hd__buf_2, outside the IP) are simulated from their SPICE. The device-margin rows of signoff/karis_blocks.toml and each cell's own row are not in this table; they passed in the same run except the memories' read-back row, which is on signoff/pending. A whole run of the same rows with every block from its schematic was started for a schematic column and stopped for time, so this commit's table has the extracted figures alone.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | at most 5 | 2.061 sch |  |  | pass |
| function | at most 5 | 2.061 sch | 1.778 sch | 2.163 sch | pass |
| supply_current | at most 600 | 507.4 sch |  |  | pass |
| inl | at most 1.5 | 0.819 sch | 0.6893 sch | 0.7358 sch | pass |
| inl_stretch | at most 0.5 | 0.819 sch | 0.6893 sch | 0.7358 sch | stretch, missed |
| spread wide=0 | at most 0.3 | 0.2529 sch |  |  | pass |
| spread wide=1 | at most 0.3 | 0.2504 sch |  |  | pass |
| spread_stretch wide=0 | at most 0.15 | 0.2529 sch |  |  | stretch, missed |
| spread_stretch wide=1 | at most 0.15 | 0.2504 sch |  |  | stretch, missed |
| spread_offset_only wide=0 | no limit | 0.5204 sch |  |  | stretch, measured |
| spread_offset_only wide=1 | no limit | 0.5244 sch |  |  | stretch, measured |
| range_ratio | at least 3.88, at most 4.12 | 3.995 ext | 4.055 ext | 3.924 ext | pass |
| dynamic_range | at least 48 | 50.7 ext | 50.73 ext | 50.76 ext | pass |
| settling | at most 0.25 | 0.05586 sch | 0.06191 sch | 0.05657 sch | pass |
| conveyor_stability | at least 60 | 74.7 ext | 80.51 ext | 69.16 ext | pass |
| memory_stability | at least 60 | 80.69 ext | 70.81 ext | 79.61 ext | pass |
| startup | at most 10 | 0.072 ext | 0.246 ext | 0.032 ext | pass |
| function_extremes extremes=1 | at most 5 | 1.582 sch | 1.447 sch | 1.709 sch | pass |
| lane_match offset_only=0 wide=0 | at most 0.3 | 0.000589 sch | 0.000407 sch | 0.000764 sch | pass |
| lane_match offset_only=0 wide=1 | at most 0.3 | 0.000589 sch | 0.000509 sch | 0.000955 sch | pass |
| select_drop | at most 100 | 49.44 ext | 52.02 ext | 52.11 ext | pass |
| readout_inl | no limit | 0.8607 ext | 1.151 ext | 0.3567 ext | stretch, measured |
| memory_pattern | no limit | 0.3278 ext | 0.4414 ext | 1.152 ext | stretch, measured |
| divider_transfer | no limit | 2.402 ext | 1.984 ext | 2.966 ext | stretch, measured |
| input_excursion | no limit | 356.4 sch | 381.8 sch | 472.4 sch | stretch, measured |
| zero_input extremes=1 | at most 0.5 | 0.1537 sch | 0.1447 sch | 1.21 sch | fail |
| release_step | at most 0.4 | 0.227 ext | 0.212 ext | 0.278 ext | pass |
| droop | no limit | 0.000141 sch | 0.001 sch | 0.0094 sch | stretch, measured |
| readout_knee | at least 50 | 195.9 ext | 144.8 ext | 232.2 ext | pass |
| select_drop_low_supply vdd=1.62 | at most 100 |  |  | 80.53 ext | pass |

The row's status is the sign-off's: "fail" rows are on signoff/pending with their reasons (zero_input at ff_hot, and the parts of the next stage, which have no bench yet and so no figure). Verdict of the run: SIGNOFF OPEN for signoff/karis.toml and signoff/karis_memories.toml, SIGNOFF PASS for every other configuration.

![One frame at tt](doc/frame_tt.png)

doc/frame_tt.png is the frame bench at tt of the same run (the four lane nodes over a warm-up frame and a measured frame, and the output into the 50 kOhm load), plotted by tcl/plot_frame.tcl. B and C drive NUM and DEN whenever they hold and park units drive them while they track, so the output sits at a defined level between output phases and starts each phase settled; the first slots after reset, before the memories have settled, are not read.


## Using it

| Command | What it does |
|---|---|
| `make frame` | builds the netlists, layouts, extractions and the d_cosim library, runs one whole-channel frame at tt (`CORNER=ss_cold` for another corner), prints each lane's figures and plots the four lane nodes and the output to build/frame_tt.png |
| `make test` | builds everything from source, lints the RTL, runs the Tcl tests, then `signoff run` on each configuration in signoff/ and prints signoff/pending. This is what CI runs. |
| `make schematic-results` | runs every row of signoff/karis.toml with all blocks from their schematics and writes the README's results table from that run and the last sign-off run (build/results_table.md) |

The project needs these tools, which come with the machine: `signoff` (the project's sign-off; only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending), xschem, ngspice 45 with d_cosim and its vlnggen script, Verilator, Magic and Netgen (for the layouts and signoff's LVS), KLayout (signoff's DRC), the SKY130 PDK under PDK_ROOT, and tclsh with tcltest. gnuplot draws the frame plot. `.ci/run` installs the Debian packages (make, g++, tcl, tcllib, gnuplot-nox).

Other targets: `make netlist`, `make layout`, `make pex`, `make cosim`, `make lint`, `make tcl-test`, and `make -j8 reltol` for the reltol convergence runs.

## Benches

Benches are plain ngspice decks in benches/, judged by `signoff` against the rows of signoff/karis.limits.toml (the specification's rows, locked) and signoff/karis.toml (our own rows). signoff/karis_blocks.toml holds the device-margin rows, which read device probes and so run on the schematics (the extraction carries capacitance only, so its operating point is the schematic's). Measurements that ngspice can't make in its control block are Tcl (tcl/figures.tcl, tcl/karis_measure.tcl), with tcltest tests in tests/tcl/. The whole-channel benches warm up for one frame after reset and read the second (doc/failure-bench-first-frame.md). Benches that use an operating point start from a nodeset and stop when the line current or I_FS is off; benches that read a device's current or gm on a drawn cell use a kit replica driven from its terminal voltages.

CPU time of the sign-off run of `.ci/run` on a clean clone of commit afd3d8b, as the wall time of each run while eight ran side by side on eight cores (close to its CPU time); the drawn cells are extracted, fingers joined:

| Bench | Simulated | Seconds per run | Runs |
|---|---|---|---|
| frame | 32 us | 146 | 6 |
| linearity | 48 us | 236 | 3 |
| spread | 48 us (32 us for lane_match) | 211 | 22 |
| settling | two runs of 29 us | 217 | 3 |
| divider_transfer | DC and transient | 52 | 3 |
| memory_pattern | transient pattern | 17 | 3 |
| conveyor_loop | AC, both loops | 15 | 3 |
| range | transient, both ranges | 10 | 3 |
| noise, startup, memory_loop, readout_sweep | operating points, .noise, AC | 1 to 5 | 3 or 4 |

The whole of `.ci/run` of afd3d8b (build, extractions, Tcl tests and every configuration) took 158 CPU minutes and 42 minutes of wall time on eight cores, while a second `.ci/run` of its parent ran beside it on the same cores; run alone, the `.ci/run` of the commit before (same benches, with the tracking bench still in signoff/karis.toml) took 115 CPU minutes and 20 minutes. Before the fingers were joined, the same spec check of signoff/karis.toml took 116 CPU minutes with four leaves drawn and the memories on their schematic (build/integ/spec_run). The extracted-to-schematic CPU ratio of each leaf's own bench was 2.1 (divider), 2.2 (lane), 2.3 (memories), 2.6 (conveyor) and 1.4 (bias, a single operating point) before joining.

The crossings of the specification's ranges (slow and hot, fast and hot at low supply, passives against transistors) were run once per block outside CI; doc/crossings.md has the table.

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the run that covers it.
- doc/failure-*.md: one note for each design failure met, with its cause and fix.
- doc/crossings.md: each block's shortest bench at the four crossings of the specification's ranges.
- doc/readout-line.md: what was tried for a flatter readout line, towards the stretch rows.
- signoff/pending: every row not yet met, and every part not built yet, with its reason and best figure.
