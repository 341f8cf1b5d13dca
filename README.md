# KARIS

KARIS is a four-lane optical power monitor channel for a co-packaged optical-link transceiver, designed at transistor level on SKY130. Each lane integrates its monitor photodiode's charge on a capacitive node, which drives the gate of a minimum-length nfet_01v8 working in velocity saturation. The readout current is sampled three times in the lane's slot (at the 1.5 V reset level, after 1.5 us of integration, and at the 1.1 V reference level), and one shared conveyor, memory bank and divider form

    I_OUT = I_FS (I_rst - I_ph) / (I_rst - I_ref)

so the readout's gain and offset cancel and every lane sees the same shared errors. The channel has no trim.

## Block diagram

```
 PD0..PD3      karis_lane x4                karis_conveyor       karis_memories          karis_divider
 (0.2 pF   ->  reset pfet to VRH,       --> X held at VY     --> A holds I_rst      NUM  I_FS*NUM/DEN --> OUT
  bench        reference switch to VRL,     LINE  regulated      B stores I_ph       --->  weak-inversion      (50 kOhm
  model)       readout, select, MIMs,       cascode, Z = X/10    C stores I_ref      DEN   translinear loop    and 1 pF)
               range gate
 IREF --> karis_bias: VY, UNIT (I_FS), block bias currents
 karis_sequencer (SystemVerilog, 20 MHz, in ngspice through d_cosim): RSTH_N, RSTL_N, SEL, SA, SB, SC, OUT_EN
```

| Cell | View | Ports |
|---|---|---|
| karis_lane | xschem/karis_lane.sch | VDD VSS PD VRH VRL LINE RSTH_N RSTL_N SEL WIDE |
| karis_conveyor | xschem/karis_conveyor.sch | VDD VSS X Y Z IBC XS D DS |
| karis_memories | xschem/karis_memories.sch | VDD VSS IN NUM DEN SA SB SC OUT_EN IBM LOOP_S CASC_D CASC_G |
| karis_divider | xschem/karis_divider.sch | VDD VSS NUM DEN UNIT OUT IBD |
| karis_bias | xschem/karis_bias.sch | VDD VSS IREF VY UNIT IBC IBM IBD |
| karis_channel | spice/karis_channel.spice | the four lanes and one of each other block, with estimated wire loads |
| karis_sequencer | rtl/karis_sequencer.sv | CLK RST_N MODE RSTH_N[3:0] RSTL_N[3:0] SEL[3:0] SA SB SC OUT_EN LANE[1:0] STROBE |

XS, DS, LOOP_S and CASC_D/CASC_G are loop-break pairs, tied at the top level, that let the stability benches open each feedback loop. In every whole-channel bench the sequencer runs in ngspice's d_cosim (Verilator), and its outputs reach the channel through dac_bridge elements and sky130_fd_sc_hd__buf_2 cells (spice/karis_sequencer_io.spice).

## Results

Every figure below is from the schematic view (no block is drawn yet) and comes from one run: `.ci/run` on a clean clone of commit 6518489, that is `signoff run signoff/karis.toml` at its three corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -20 C, resistors and capacitors high; ff_hot: ff, 1.98 V, 105 C, low). Its verdict was SIGNOFF OPEN: every miss is on signoff/pending. Rows above the line are the specification's, rows below it are our own.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical, frame.error_pct (%FS) | at most 5 | 3.04 | | | met |
| function, frame.error_pct (%FS) | at most 5 | 3.04 | 2.00 | 1.81 | met |
| supply_current, frame.idd_avg_ua (uA) | at most 600 | 421 | | | met |
| inl, linearity.inl_pct (%FS) | at most 1.5 | 0.97 | 0.89 | 0.47 | met |
| inl_stretch (%FS) | at most 0.5 | 0.97 | 0.89 | 0.47 | stretch, missed |
| spread, sigma of 8 samples of spread.lane_dev_pct (%FS), narrow / wide | at most 0.3 | 0.204 / 0.198 | | | met |
| spread_stretch (%FS) | at most 0.15 | 0.204 / 0.198 | | | stretch, missed |
| spread_offset_only, offset subtraction alone (%FS), narrow / wide | printed | 0.578 / 0.601 | | | printed |
| range_ratio, range.fs_ratio | 3.88 to 4.12 | 4.001 | 4.067 | 3.928 | met |
| dynamic_range, noise.dr_db (dB, estimate from .noise) | at least 48 | 43.2 | 43.8 | 42.4 | missed, pending |
| settling, settling.error_pct (%FS) | at most 0.25 | 0.012 | 0.003 | 0.137 | met |
| conveyor_stability, conveyor_loop.phase_margin_deg | at least 60 | 68.8 | 74.1 | 63.3 | met |
| memory_stability, memory_loop.phase_margin_deg | at least 60 | 78.6 | 68.1 | 78.4 | met |
| startup, startup.settle_us | at most 10 | 0.31 | 0.60 | 0.06 | met |
| model_agreement | at most 0.5 | | | | not built, pending |
| sequencer_bench, sequencer_reset, flow_setup_slack, flow_hold_slack, flow_violations | | | | | not built, pending |
| function_extremes, frame.error_pct with lanes at 0, 115, 50 and 100% (%FS) | at most 5 | 3.03 | 1.75 | 2.13 | met |
| lane_match, spread.lane_max_diff_pct with mismatch off, worst of both ranges (%FS) | at most 0.3 | 0.001 | 0.001 | 0.001 | met |
| select_drop, readout_sweep.select_drop_mv (mV) | at most 100 | 61 | 75 | 59 | met |
| conveyor_headroom, conveyor_headroom.margin_min_mv (mV) | at least 50 | 83 | 62 | 104 | met |
| readout_inl, readout_sweep.inl_pct (%FS) | printed | 0.67 | 1.16 | 0.67 | printed |
| memory_pattern, memory_pattern.pattern_error_pct (%FS) | printed | 0.71 | 1.24 | 0.95 | printed |
| divider_transfer, divider_transfer.max_error_pct (%FS) | printed | 2.41 | 1.99 | 2.97 | printed |
| input_excursion, frame.in_excursion_mv (mV) | printed | 223 | 356 | 233 | printed |

The planted fault (tests/faults/range_mim_three_units.patch, the range MIM drawn as three units) turns range_ratio into a failure, as the faults check of the same run showed.

![One frame at tt](doc/frame_tt.png)

The plot is made by `make frame` (tcl/plot_frame.tcl) from the frame bench at tt, commit 6518489: the four lane nodes over a warm-up frame and a measured frame, and the output into the 50 kOhm load. Note the output spike of up to 1.4 V at the start of each output phase, which settles well within the phase.

## Using it

Two commands after a fresh clone:

| Command | What it does |
|---|---|
| `make frame` | builds the netlists and the d_cosim library, runs one whole-channel frame at tt (`CORNER=ss_cold` for another corner), prints each lane's figures and plots the four lane nodes and the output to build/frame_tt.png |
| `make test` | builds everything from source, lints the RTL, runs the Tcl tests, then `signoff run` on each configuration in signoff/ and prints signoff/pending. This is what CI runs. |

The project needs these tools, which come with the machine: `signoff` (the project's sign-off; only its last line SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything that failed is on signoff/pending), xschem, ngspice 45 with d_cosim and its vlnggen script, Verilator, the SKY130 PDK under PDK_ROOT, and tclsh with tcltest. gnuplot draws the frame plot. `.ci/run` installs the Debian packages (make, g++, tcl, tcllib, gnuplot-nox).

Other targets: `make netlist`, `make cosim`, `make lint`, `make tcl-test`, and `make -j8 reltol` for the reltol convergence runs below.

## Benches

Benches are plain ngspice decks in benches/, judged by `signoff` against the rows of signoff/karis.limits.toml (the specification's rows, locked) and signoff/karis.toml (our own rows). Measurements that ngspice can't make in its control block are Tcl (tcl/figures.tcl, tcl/karis_measure.tcl), with tcltest tests in tests/tcl/. The whole-channel benches warm up for one frame after reset and read the second (doc/failure-bench-first-frame.md).

CPU time of one run at tt on the schematic, one ngspice thread, as user time of `signoff sim BENCH --corner tt -j 1 --samples 0` (runs in build/cpu/, made on the tree just before commit 561b673; the divider_transfer figure predates that bench's three bias copies):

| Bench | Simulated | CPU (s) | Runs in a whole sign-off |
|---|---|---|---|
| frame | 32 us (warm-up frame and measured frame) | 133 | 6 |
| linearity | 48 us | 183 | 3 |
| spread | 48 us | 202 | 22 (16 mismatch samples, 6 for lane_match) |
| settling | two runs of 29 us | 201 | 3 |
| noise | operating points and .noise | 5.6 | 3 |
| range | transient, both ranges | 3.5 | 3 |
| readout_sweep | DC sweep | 1.4 | 3 |
| conveyor_headroom | operating points | 6.7 | 3 |
| conveyor_loop | AC, both loops, line current sweep | 13.6 | 3 |
| memory_loop | AC, both loops, six currents | 5.9 | 3 |
| memory_pattern | transient pattern | 15.5 | 3 |
| divider_transfer | DC and transient | 51.5 | 3 |
| startup | supply ramp, 20 us | 5.4 | 3 |

One 16 us frame of the whole channel takes about 66 s of CPU at tt, under the 2 minute budget. A whole `signoff run` is about 110 CPU minutes, most of it spread.

Spread, INL and the whole-channel figures move by less than a tenth of their limits when reltol goes from 1e-3 (signoff/karis.toml) to 1e-4, at tt on the schematic (`make -j8 reltol`, runs in build/reltol/default_BENCH and build/reltol/tight_BENCH):

| Figure | reltol 1e-3 | reltol 1e-4 | Change | Tenth of limit |
|---|---|---|---|---|
| frame.error_pct | 3.043 | 2.979 | 0.064 | 0.5 |
| frame.error_pct, extremes = 1 | 3.026 | 2.966 | 0.060 | 0.5 |
| linearity.inl_pct | 0.968 | 0.922 | 0.047 | 0.15 |
| spread.lane_dev_pct, samples 1 and 2, wide | -0.362, 0.161 | -0.342, 0.164 | 0.020, 0.003 | 0.03 |
| settling.error_pct | 0.0121 | 0.0121 | 0.0001 | 0.025 |

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the run that covers it.
- doc/failure-*.md: one note for each design failure met, with its cause and fix.
- signoff/pending: every row not yet met, and every part not built yet, with its reason and best figure.
