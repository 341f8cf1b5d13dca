# Memories: read-back error from B's tracking lag

## What failed

memory_pattern read back 0.71% of full scale at tt and 1.24% at ss_cold. The error was taken for charge injection. With the larger hold capacitor of failure-memories-dynamic-range.md it grew to 1.4% at tt.

## Cause

B tracks the integration ramp through its own loop, with a lag of C/gm, and its M1 current at the opening is the input of about one lag earlier. We measured the lag in a new bench, memory_track, which writes each level twice: by a ramp that ends as B opens, and by one that ends 600 ns early. In the first cut the lag was 1.3 ns at zero and 8.7 ns at 115% of full scale (tt), where B carries only 3.6 uA. At 115% that is 0.11 uA, nearly all of the 0.71%. The same level written by the early ramp read back within 0.05 uA.

## Fix

- B opens about 10 ns after SB falls. A current-starved stage (one 2 uA unit steered into a 5 um MIM) delays only that edge, so B stores the input close to the instant that SB marks. The delay and the lag both scale with a MIM and a bias current, so they track over the corners.
- A and C close only once B has opened (en_b), so IN is never held by two cells and never floats for more than a gate delay.
- The input switch of B and C closes with the sampling switch and opens about 2 ns after it.
- J is 13 units, so B keeps 7.6 uA at 115% of full scale and its gm changes less over the stored range.

memory_track (`signoff sim signoff/karis.toml memory_track --corner CORNER`) then gives:

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| lag_max_ns (largest lag left) | 2.63 | 1.99 | 3.43 |
| lag_variation_ns (over 0 to 115%) | 2.38 | 1.86 | 2.58 |
| first cut, lag_variation_ns | 7.36 | 6.49 | 7.37 |

## Left open

The lag still changes by 1.9 to 2.6 ns over the stored range, against the 1.5 ns budgeted. The lag is C/gm, and the noise sampled at the opening scales with gm/C, so at a given noise the variation can only shrink with a narrower current range in B (more J) or a flatter gm.
