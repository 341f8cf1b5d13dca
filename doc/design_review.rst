Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw only the requirements and the plan. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added the cases marked S. The table keeps each failing case, its severity, the fix now in the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Three identical sinking memory cells can't source the difference current. At 50% input B turns off and stores zero, and at zero input the reset pedestal makes the difference negative.
     - high
     - Each cell has its own bias J of at least 1.3 times the full-scale difference, so its terminal current flows either way.
     - memory_pattern (pattern from -2% to 115%), row function_extremes (frame with lanes at 0%, 115%, 50% and 100%)
   * - R2
     - A plain NMOS cascode with its source at X and a PMOS diode above it have no headroom at ss_cold with 260 uA. X sags and the readout leaves saturation.
     - high
     - Regulated cascode in nfet_01v8_lvt with its body on X, its drain held by a PMOS source set by a second loop, Z a scaled copy of that source. Headroom rule at ss_cold with 1.1 times the largest line current.
     - row conveyor_headroom at every corner, row function, conveyor_loop
   * - R3
     - A standard-threshold select switch has 0.07 V of overdrive at ss_cold and acts as a cascode.
     - medium
     - Low-threshold select sized for at most 0.1 V drop.
     - row select_drop (readout_sweep) at every corner
   * - R4
     - A pfet_01v8 reference switch and range gate at 1.1 V have no overdrive at ss_cold, so the node stalls or the reference moves with the input.
     - high
     - Low-threshold devices for the reference switch and the range gate halves, with matched resistances.
     - range at every corner, linearity, spread
   * - R5
     - The shared memory input node has no DC path between samples and rails within 35 ns.
     - high
     - One memory always tracks, with break before make in the phase drivers.
     - memory_pattern (in_excursion_mv), row input_excursion (frame), settling
   * - R6
     - The readout's gm changes by 1.12 to 1.6 over the swing, which alone gives 0.7% to 2% INL.
     - high
     - Readout swept first at three corners, line voltage chosen from the sweep.
     - readout_sweep (inl_pct), linearity at every corner
   * - R7
     - The range ratio has 14 fF of margin for fixed node capacitance over the MIM corners.
     - medium
     - Range MIM sized from the measured node capacitance, bottom plates on VSS.
     - range at every corner
   * - R8
     - About 59 whole-channel frames fill most of the CI budget, and spread is the size of the default reltol.
     - medium
     - Frame budget of 2 CPU minutes, CPU table in the README, reltol convergence shown for spread and INL.
     - CPU table and reltol table in the README (make reltol)
   * - R9
     - A nominal wide full-scale charge is 113% of full scale at cap low, with the node at 1.04 V.
     - medium
     - The channel accepts 115% of full scale without clipping.
     - range at ss_cold with 115%, linearity at ff_hot
   * - R10
     - C opened on the edge that released the reference switch.
     - low
     - C opens at the end of cycle 57, the reference switch releases at cycle 58.
     - sequencer schedule (rtl/karis_sequencer.sv); the sequencer's own bench is not built yet and is listed as pending
   * - S1
     - The spread row compares only lane 1 with the mean and takes sigma over seeds, so a fixed error in another lane (10 fF more wiring on lane 3 reads 0.7% low) passes.
     - high
     - A binding row of our own on the largest difference between any two lanes at 80%, both ranges, with mismatch off.
     - spread (lane_max_diff_pct), row lane_match
   * - S2
     - The plan draws only leaf blocks, so the extracted rows use estimated top-level wiring and miss coupling such as RSTH_N onto a photodiode wire.
     - high
     - The whole channel is to be drawn as a block of kind analog, with INL, spread and settling run on its extraction.
     - not built yet, listed as pending (karis_channel layout)
   * - S3
     - Only the X loop of the conveyor has a stability check, while its second loop drives the source and the Z copy over a changing load.
     - medium
     - Each loop is broken in turn with the other closed, over the line current range, and the lower phase margin is reported.
     - conveyor_loop (pm_x_deg, pm_source_deg)
