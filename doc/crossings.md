# Crossings

Besides the three sign-off corners, each block's shortest bench was run once at the four crossings that the specification's ranges allow. None of them is a sign-off corner, so these runs are outside CI; the cases that came close to a limit are kept as rows of our own or written down below.

| Crossing | Process | Temperature | Supply | Resistors and capacitors | How it was run |
|---|---|---|---|---|---|
| x1 | ss | 105 C | 1.62 V | high | `--corner ss_cold --at temp=105` |
| x2 | ff | 105 C | 1.62 V | low | `--corner ff_hot --at vdd=1.62` |
| x3 | ss | -20 C | 1.62 V | low | extra corner ss_cold_low in a copy of the configuration |
| x4 | ff | -20 C | 1.98 V | high | extra corner ff_cold_high in a copy of the configuration |

The copies live in build/crossings/ (a configuration that includes the project's one and adds the two corners), so every run below uses the project's own benches and netlists.

## Results

All figures are from the drawn blocks' extractions (fingers joined) except where marked. The lane, the conveyor and the bias were run after the select switch was widened and the replica split; the memories are the drawn cell.

| Block, bench, figure | Limit | x1 | x2 | x3 | x4 |
|---|---|---|---|---|---|
| lane, range, fs_ratio | 3.88 to 4.12 | 4.053 | 3.923 | 3.917 | 4.065 |
| lane, range, release_step_max_mv | at most 0.4 | 0.174 | 0.207 | 0.237 | 0.255 |
| lane and bias, readout_sweep, vy_v | | 0.524 | 0.636 | 0.448 | 0.577 |
| readout_sweep, select_drop_mv | at most 100 | 69.3 | 82.9 | 50.5 | 39.5 |
| readout_sweep, knee_margin_mv | at least 50 | 77.5 | 201.9 | 127.6 | 295.7 |
| readout_sweep, inl_pct (readout alone, printed) | | 0.55 | 0.24 | 1.08 | 0.62 |
| conveyor, conveyor_block, x_error_mv | at most 3 | 0.12 | 0.69 | 0.72 | 0.76 |
| conveyor, conveyor_loop, phase_margin_deg (schematic conveyor) | at least 60 | 76.8 | 70.2 | 74.6 | 79.3 |
| conveyor and bias, conveyor_headroom, margin_min_mv (schematic) | at least 50 | 134.8 | 99.0 | 85.5 | 163.0 |
| bias, bias_block, unit_ua | 9 to 11 | 10.11 | 10.16 | 9.83 | 10.34 |
| divider, divider_settling, current_settle_ns | at most 300 | 234 | 275 | 181 | 189 |
| memories, memory_pattern, pattern_error_pct (printed) | | 1.09 | 1.11 | 0.54 | 1.08 |

Runs: range and readout_sweep in build/crossings/range_final and build/integ/rs; conveyor_block, bias_block and divider_settling in build/crossings/<bench>; memory_pattern in build/crossings/mp; conveyor_loop and conveyor_headroom from the conveyor's redesign runs (build/vy/final_*), before the select switch was widened.

## Cases kept or written down

- The select switch at x2 was 95 mV with the 5 um switch and 101 mV once the bias was drawn. The switch is now 6.25 um (83 mV), and the case is the row select_drop_low_supply.
- INL at x3 is 1.35% against 1.5% (linearity on the drawn lane, conveyor, divider and bias, build/crossings/lin_x3), a tenth of the limit. With capacitors low the upper levels take the node down to and below VRL, where the slow, cold readout leaves velocity saturation and its gm falls. The swing is fixed by the specification, so the remedy lies in the readout line itself (see doc/readout-line.md). It is not a sign-off corner, and a fifth corner would run every row there.
- function_extremes at x3 is 2.85% and zero_input 0.34% in the same setup (build/crossings/frame_x3).
- The drop difference of the two level switches is 0.54 mV at x1 and 0.42 mV at x4 against the 0.4 mV aimed for; its effect is about 0.03% of INL (doc/failure-lane-reset-pedestal.md).

## After the memories' lower drain

Commit 11239cf lowered the memories' drain (doc/failure-memories-zero-offset-hot.md), so the memories' benches and the extremes frame were run again at the four crossings, on the drawn cells' extractions (build/crossings/mem2026, configuration build/crossings/karis_crossings.toml):

| Bench, figure | Limit | x1 | x2 | x3 | x4 |
|---|---|---|---|---|---|
| frame (extremes), zero_out_pct | at most 0.5 | 0.276 | 0.258 | 0.143 | 0.154 |
| frame (extremes), error_pct | at most 5 | 0.82 | 1.85 | 2.72 | 1.72 |
| frame (extremes), output_overshoot_pct | at most 1 | 0.19 | 0.19 | 0.24 | 0.26 |
| memory_loop, phase_margin_deg | at least 60 | 79.1 | 76.2 | 68.4 | 78.4 |
| memory_pattern, pattern_error_pct (printed) | | 1.51 | 1.74 | 0.54 | 1.05 |

Every limit holds. memory_pattern, a printed figure with no limit, rose at the two hot crossings (1.09 and 1.11 before): it reads the memories in their first pass with NUM and DEN held at fixed voltages. Its cause was not separated. The frame, which reads NUM through the divider, improved at x3 (function_extremes 2.72% against 2.85%, zero_input 0.14% against 0.34%).
