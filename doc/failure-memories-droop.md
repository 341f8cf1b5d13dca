# Memories: droop of the held gates at 105 C

## What failed

A held gate lost about 30 uV/us at ff_hot (29.6 uV/us in memory_track on the first-cut cell, `signoff sim signoff/karis.toml memory_track --corner ff_hot` with the first-cut netlist). Over B's hold that is about 0.06% of full scale.

## Cause

The droop is junction leakage of the switch diffusions on the gate node. The first cut had 4.6 um2 of diffusion there: the source of the 4 um n switch, the drain of the 4 um p switch, and both diffusions of each dummy.

## Fix

- The switch halves are W 2 in two fingers, with their shared drain on the gate, so each puts 0.29 um2 on it.
- The dummies are W 1 and W 0.8 (failure-memories-injection.md).
- The gate node carries 1.6 um2 of diffusion and about 0.95 pF.

memory_track, which holds B for 8 us after its last sample with its terminal on NUM, gives droop_uv_us = 6.3 at ff_hot, 0.9 at tt and 0.3 at ss_cold (`signoff sim signoff/karis.toml memory_track --corner CORNER --schematic`). A scratch copy of the bench at reltol 1e-5 gave the same droop.
