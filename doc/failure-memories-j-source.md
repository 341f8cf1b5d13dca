# Memories: read-back gain error from the J source

## What failed

With a single pfet_01v8 (W 44, L 2) as the bias source J of each cell, memory_pattern at tt (schematic) read back 17.99 uA for 18.4 uA written in NUM and 15.83 uA for 16 uA in DEN, a worst error of 2.6% of full scale growing with the stored difference.

## Cause

The terminal of a cell moves by 0.15 to 0.3 V between sampling (where it equals the memory gate voltage) and the output phase (where the divider input sets it), and the input node moves by up to 0.5 V as the tracking cell changes, which moves A's terminal while A holds. The output resistance of J, near 2 MOhm, turns these steps into current errors of about 0.1 uA each.

## Fix

J is cascoded by a pfet_01v8 in its own well (body tied to its source), biased from a quarter-density diode (MBPC) so that J keeps about 0.22 V of drain room. At ss_cold this leaves the terminal free up to about 1.1 V. After the fix the same bench gave 1.78% at tt, and 0.71% in the final design.

## Left open

The remaining read-back error is largest for B at the top of the range (about -0.15 uA at 18.4 uA). Part of it is B lagging the integration ramp (about 12 ns at the smallest memory current). This is a gain error of NUM alone, so it does not cancel in the ratio.
