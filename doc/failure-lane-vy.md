# Lane readout: line voltage and select width

## What failed

The plan put the line (VY) near 0.7 V. With the readout at 1 um / 0.15 um and a 4 um select, the readout sweep at that level broke the select rule at ss_cold and left more curvature than any other choice.

| Run (readout_sweep, schematic) | select_drop_mv | inl_pct |
|---|---|---|
| ss_cold, vy = 0.7, select 4 um | 139 | 1.22 |
| ss_cold, vy = 0.55, select 4 um | 91 | 1.05 |
| ff_hot at 1.62 V, vy = 0.55, select 4 um | 101 | 1.58 |

The select must drop at most 0.1 V at the largest line current.

## Cause

At 1.1 V on the gate the readout has a lower gm than at 1.5 V, and the ratio grows at ss_cold. A lower line voltage brings the top of the swing toward the triode edge, and the select drop grows with current, so both flatten gm where it is highest. The best line voltage moves with the corner, from 0.5 V or lower at ss_cold to between 0.65 V and 0.7 V at ff_hot. At ff_hot with a 1.62 V supply the select gate has less drive, its drop rises, and the top of the curve is then flattened too much.

## Fix

We widened the select to 5 um and set VY to 0.56 V. The worst INL left by the ratio is now 1.16% at ss_cold, and the fast, hot, low-supply crossing no longer sets the worst case.

| Run (readout_sweep, schematic, vy = 0.56, select 5 um) | select_drop_mv | inl_pct |
|---|---|---|
| tt | 61 | 0.67 |
| ss_cold | 75 | 1.16 |
| ff_hot | 59 | 0.67 |
| ff_hot at 1.62 V | 84 | 1.07 |
| ss_cold at 105 C | 83 | 0.43 |

The readout alone still uses most of the 1.5% INL limit at ss_cold, against 0.4% in the budget. A VY that follows the process would be worth more than any further select sizing. Runs with `signoff sim signoff/karis.toml readout_sweep --at vy=...` (add `--corner ff_hot --at vdd=1.62` for the crossing).
