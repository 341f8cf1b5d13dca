# Memories: read-back error from B's tracking lag

## What failed

memory_pattern read back 0.71% of full scale at tt and 1.24% at ss_cold. The error was taken for charge injection. With the larger hold capacitor of failure-memories-dynamic-range.md it grew to 1.4% at tt.

## Cause

B tracks the integration ramp through its own loop, with a lag of C/gm, and its M1 current at the opening is the input of about one lag earlier. We measured the lag in a new bench, memory_track, which writes each level twice: by a ramp that passes it as SB falls and goes on for 50 ns, as the node does until the reference switch closes, and by one that ends 600 ns early. In the first cut the lag was 1.5 ns at zero and 8.5 ns at 115% of full scale (tt), where B carries only 3.6 uA. At 115% that is 0.1 uA, nearly all of the 0.71%. The same level written by the early ramp read back within 0.05 uA.

## Fix

- B opens later than SB by about its lag: 11.5 ns at tt, 14.5 ns at ss_cold and 10.5 ns at ff_hot. A current-starved stage (one 2 uA unit steered into a 3 um MIM) delays only that edge. The delay and the lag both scale with a MIM over a bias current, so they track over the corners.
- A and C close only once B has opened (en_b), so IN is never held by two cells and never floats for more than a gate delay.
- The input switch of B and C closes with the sampling switch and opens about 2 ns after it.
- J is 13 units, so B keeps 7.6 uA at 115% of full scale.

A first version of memory_track held the ramp flat after SB fell, which hid a delay that was 15 ns too long. The ramps of memory_track and memory_pattern now go on past SB.

memory_track (`signoff sim signoff/karis.toml memory_track --corner CORNER --schematic`, the first cut with its own netlist) gives:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| lag_max_ns, largest lag left | 3.83 | 5.00 | 4.93 |
| first cut | 8.51 | 10.08 | 8.10 |
| lag_variation_ns, 0 to 115% of full scale | 7.06 | 5.72 | 6.76 |
| first cut | 7.01 | 6.88 | 6.07 |

## Left open

The lag still changes by 5.7 to 7.1 ns over the stored range, against the 1.5 ns budgeted, so only its mean is cancelled. The lag is C/gm of B at its current, and the noise sampled by A scales with gm/C, so at a given noise the variation can only shrink with a narrower current range in B (more J, and more supply) or a flatter gm.
