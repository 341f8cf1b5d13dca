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

RESULTS_TABLE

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

CPU_TABLE

RELTOL_TABLE

## Documents

- doc/design_review.rst: the review of the plan, each failing case with its fix and the run that covers it.
- doc/failure-*.md: one note for each design failure met, with its cause and fix.
- signoff/pending: every row not yet met, and every part not built yet, with its reason and best figure.
