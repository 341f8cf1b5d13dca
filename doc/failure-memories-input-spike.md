# Memories: input node spike at the hand-over

## What failed

With a phase driver delay of 2 to 3 ns the input switch of the next cell closed at the start of the non-overlap window while its sampling switch closed at the end. memory_pattern at ss_cold (schematic) then gave in_excursion_mv = 593, with IN reaching 1.30 V about 4 ns after the hand-over from A to B.

## Cause

Until its sampling switch closes, the incoming cell's terminal carries J less the current it held from its previous phase (up to 18 uA). Connected early to IN, which has no other DC path during the window, that current charges IN at roughly 0.1 V per ns.

## Fix

The input switch now follows the delayed select signal on both edges, so it closes together with the sampling switch and still opens 2 to 3 ns after it. The same bench at ss_cold gives in_excursion_mv = 257 and pattern_error_pct = 1.24.

## Later change

Since B opens late (failure-memories-tracking-lag.md), the input switch of B and C now closes with the sampling switch and opens about 2 ns after it, and A and C close only once B is open, so IN floats for a gate delay at each hand-over. memory_pattern gives in_excursion_mv = 346 at ss_cold, larger than before because the lvt memory's gate moves over a wider range.
