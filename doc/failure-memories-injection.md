# Memories: injection that grows with the stored value

## What failed

With half-size dummies the step on B's held gate ran from -0.09 mV at zero to -0.69 mV at 115% of full scale (memory_track at tt, first cut). The lower the gate, the more negative the step.

## Cause

The n half of the sampling switch carries more channel charge as the gate falls, and the p half less. Both halves leave more than half of their charge on the 0.55 pF hold capacitor, because the terminal side is a high-impedance cascode, so a half-size dummy leaves a residue that follows the gate voltage. The slow edges of the minimum drivers made the split worse.

## Fix

- The switch halves are W 2 (from W 4), which the larger hold capacitor allows at 71 degrees of sampling-loop margin at ss_cold.
- The n dummy stays half size, and the p dummy is 0.4 of its switch, which matches the measured split.
- The drivers that open and close the switches are three times minimum, so the split stays close to its fast-edge value.

memory_track then gives a settled read-back error that moves by 0.18% of full scale at tt, 0.06% at ss_cold and 0.30% at ff_hot over the stored range (static_span_pct), against 0.21%, 0.19% and 0.56% for the first cut. memory_pattern reads back within 0.31% at tt, 0.18% at ss_cold and 0.53% at ff_hot, against 0.76%, 1.24% and 0.95% for the first cut with the same bench (`signoff sim signoff/karis.toml memory_pattern --corner CORNER --schematic`, the first cut with its own netlist).
