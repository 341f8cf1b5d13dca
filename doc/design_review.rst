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

Second stage
------------

The plan for closing the corners, the layout and the model was reviewed the same way, and the first cut's netlists, waveforms and crossings were read with it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A VY that follows the readout puts the line near 0.45 V at ss_cold, where the nfet input pair of the X amplifier leaves its tail without headroom.
     - high
     - The X amplifier's input stage is a folded pfet_01v8_lvt pair that works with Y from 0.45 V to 0.65 V.
     - conveyor_headroom (signoff/karis_blocks.toml) and select_drop at every corner, crossings note
   * - P2
     - More memory overdrive at the same current lifts a sampling cell's terminal past the 1.1 V at which its J cascode stays saturated at ss_cold.
     - high
     - Dynamic range is bought with gate capacitance and a low-threshold storage device at the same gate voltage, and the terminal margin is printed.
     - memory block figures at ss_cold (terminal margin), row dynamic_range
   * - P3
     - The model's static terms miss the release step and B's tracking lag, and more gate capacitance multiplies the lag.
     - high
     - Lag variation over the stored range kept under 1.5 ns and printed; the release step is cancelled in the lane and held by a row. The model's own terms wait for the model.
     - row release_step, memory block figures (lag), the model bench (not built yet, pending)
   * - P4
     - Running the whole-channel rows again on a channel configuration doubles their CPU time, and extracted fingers nearly double the device count.
     - medium
     - Each locked row runs once, in signoff/karis.toml, on the drawn cells' extractions; lane_match runs the mode 0 frame alone; the extracted-to-schematic CPU ratio was measured on each leaf as it was drawn.
     - CPU table in the README, CI time
   * - P5
     - A full-size readout replica for VY draws about 250 uA.
     - medium
     - The replica is two 0.42 um readout fingers with a triode load, about 23 uA at tt.
     - supply_current, readout_sweep (knee_margin_mv, row readout_knee)
   * - N1
     - The reset pfet lifts the node by 3.7 to 6.5 mV at release, an offset below zero input, and the range bench reset above the swing and missed it (ratio 3.872 at ff_hot through the real reset).
     - high
     - Reset switch halved with the reference switch, a half-size dummy driven after the switch opens, range bench through the real 1.5 V reset and release, range MIMs resized for the drawn lane.
     - rows release_step, zero_input and range_ratio at every corner, lane_range_ratio on the drawn lane
   * - N2
     - The injected step on a held gate grows with the stored current, so read-back error is 0.7% to 1.2%.
     - high
     - The sampling switches and their dummies are resized so that their charge does not follow the stored value.
     - memory_pattern at every corner
   * - N3
     - Held gates droop about 30 uV/us at 105 C, and the settling bench's final value, 5 us after the phase, measured that droop.
     - medium
     - The settling bench reads the output twice after the phase and takes the droop line back to the end of the phase; droop is printed on its own.
     - rows settling and droop (settling bench)
   * - N4
     - The output rises to 1.4 V at the start of each output phase and idles near 0.43 V between phases.
     - medium
     - NUM and DEN are parked near their working level between output phases, and DEN is connected no later than NUM.
     - output_overshoot (frame, extremes, every corner), with output_peak printed beside it
   * - N5
     - With slow transistors and low passives VY falls to 0.44 V and the conveyor's first tail leaves saturation; at ff, -20 C, 1.98 V the noise bench settles at a false operating point.
     - high
     - VY from the replica (P1, P5); every bench that uses an operating point starts from a nodeset and stops when the line current or UNIT is off.
     - crossings note, conveyor_headroom, noise at every corner
   * - N6
     - At zero input NUM's divider diode has almost no current, so NUM falls to 0.39 V at ff_hot, below B's output compliance (memory drain 0.425 V plus the cascode's V_DSAT). B's output error then feeds the diode, and the lane without light reads 1.21% at ff_hot. memory_block holds NUM at 0.75 V and never saw it.
     - high
     - The cascode loop amplifier M3 is W/L 40 on a reduced load current, which lowers the memory drain (0.29 V at ff_hot since N7; doc/failure-memories-zero-offset-hot.md).
     - zero_input (frame, extremes, every corner), memory_stability
   * - N7
     - A sampled 0.3 V above B on IN, so Z's output conductance made NUM negative at zero input and clipped the low end at 105 C.
     - high
     - A's J held off, so A samples at B's zero-input level.
     - linearity, inl_hot_low_supply
