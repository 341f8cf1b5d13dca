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

Runs: range and readout_sweep in build/crossings/range_final; conveyor_block, bias_block and divider_settling in build/crossings/<bench>; memory_pattern in build/crossings/mp; conveyor_loop and conveyor_headroom from the conveyor's redesign runs, before the select switch was widened.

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

## Linearity over 0 to 100% at the twelve crossings

With A's J held off (doc/failure-memories-low-end-hot.md), the linearity bench ran at the twelve crossings of 1.62 and 1.98 V with -20 and 105 C on each process, passives following the process, on the channel extraction (`make linearity-crossings`, commit f78324d's design). Outputs at 0, 1 and 2% are in % of full scale, and the intercept is that of the best-fit line.

| Process | Temperature | Supply | INL | Out at 0% | 1% | 2% | Intercept |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 1.62 V | 0.79 | 0.18 | 0.80 | 1.82 | +0.18 |
| tt | -20 C | 1.98 V | 1.02 | 0.27 | 1.23 | 2.29 | +0.70 |
| tt | 105 C | 1.62 V | 0.68 | 0.52 | 1.24 | 2.23 | +0.61 |
| tt | 105 C | 1.98 V | 0.99 | 0.70 | 1.60 | 2.65 | +1.16 |
| ss | -20 C | 1.62 V | 0.82 | 0.34 | 1.17 | 2.09 | +0.65 |
| ss | -20 C | 1.98 V | 1.05 | 0.53 | 1.49 | 2.45 | +1.15 |
| ss | 105 C | 1.62 V | 0.61 | 0.99 | 1.79 | 2.67 | +1.28 |
| ss | 105 C | 1.98 V | 1.01 | 1.15 | 2.04 | 2.98 | +1.82 |
| ff | -20 C | 1.62 V | 0.81 | 0.17 | 0.54 | 1.68 | -0.10 |
| ff | -20 C | 1.98 V | 0.97 | 0.20 | 1.16 | 2.32 | +0.47 |
| ff | 105 C | 1.62 V | 0.59 | 0.33 | 0.73 | 1.76 | 0.00 |
| ff | 105 C | 1.98 V | 0.85 | 0.42 | 1.19 | 2.35 | +0.57 |

INL holds 1.5% everywhere, with 1.05% the worst (ss, -20 C, 1.98 V). The bottom of the range is not linear everywhere. Where the offset extrapolated from the 1 and 2% levels (twice the 1% reading less the 2% reading) is at or below about +0.25%, the step from 0 to 1% is short of the step from 1 to 2%: 0.37 against 1.14% (ff, -20 C, 1.62 V; offset -0.60%), 0.40 against 1.03% (ff, 105 C, 1.62 V; -0.30%), 0.62 against 1.02% (tt, -20 C, 1.62 V; -0.22%), 0.72 against 0.99% (tt, 105 C, 1.62 V; +0.25%) and 0.77 against 1.16% (ff, 105 C, 1.98 V, the ff_hot corner; +0.03%). At those five the reading at 0% lies above the line through the 1 and 2% levels: it is a floor where the numerator is clipped, not the offset. The three lanes read within 0.005% of each other with all three at 0% (ff_hot, channel extraction, a scratch probe that was not kept), so the shortfall is not a lane offset. That case is open (signoff/pending).

The extremes frame (lanes at 0, 115, 50 and 100% of narrow full scale) ran at the same twelve crossings (`make extremes-crossings`, same design). The lane at 115% keeps within 1.92% of its node ratio everywhere, so the top of the range does not clip.

| Process | Temperature | Supply | error_pct (worst lane) | Lane at 115% | zero_out_pct | output_overshoot_pct |
|---|---|---|---|---|---|---|
| tt | -20 C | 1.62 V | 1.69 | 0.05 | 0.18 | 0.26 |
| tt | -20 C | 1.98 V | 2.81 | 1.01 | 0.25 | 0.24 |
| tt | 105 C | 1.62 V | 1.81 | 0.36 | 0.51 | 0.16 |
| tt | 105 C | 1.98 V | 3.04 | 1.12 | 0.67 | 0.13 |
| ss | -20 C | 1.62 V | 2.32 | 0.99 | 0.32 | 0.24 |
| ss | -20 C | 1.98 V | 3.41 | 1.92 | 0.49 | 0.13 |
| ss | 105 C | 1.62 V | 2.16 | 0.93 | 0.97 | 0.19 |
| ss | 105 C | 1.98 V | 3.53 | 1.84 | 1.11 | 0.23 |
| ff | -20 C | 1.62 V | 1.27 | 1.18 | 0.17 | 0.26 |
| ff | -20 C | 1.98 V | 2.38 | 0.06 | 0.19 | 0.26 |
| ff | 105 C | 1.62 V | 1.32 | 0.17 | 0.33 | 0.25 |
| ff | 105 C | 1.98 V | 2.50 | 0.84 | 0.40 | 0.22 |

zero_input is a row at tt, ss_cold and ff_hot only. At the hot crossings of tt and ss the lane without light reads 0.51 to 1.11%, because the numerator's offset at zero input rises with temperature and supply there (intercepts of +0.6 to +1.8% above).
