# Bias layout: FS and UNIT under mismatch

## What failed

FS is the monitor ADC's reference and the output is read against it, so FS/UNIT - 1 is a gain error of the whole channel. It is common to every lane, so it adds no spread, and we hold it to 1% (a fifth of the function row's 5%). With both copies into the 50 kOhm and 1 pF ADC load, the drawn block meets this at every corner without mismatch. With mismatch it does not (bias_block bench at tt, `signoff sim signoff/karis_bias.toml bias_block --corner tt --samples 8 -j 1`):

| View | fs_unit_match_pct over 8 seeds | Seeds over 1% |
|---|---|---|
| extracted | 0.019 to 2.96 | 3 |
| schematic | 0.26 to 2.68 | 3 |

## Cause

Each copy is a W = 40 um, L = 2 um pfet_01v8 mirror with a W = 40 um, L = 1 um cascode, on 10 uA. At W/L = 20 the mirror works in moderate inversion (g_m/I_D = 13 /V for M9 at tt on the schematic), so every millivolt of threshold difference between two copies of 80 um² is 1.3% of current. The eight extracted seeds give 1.3% rms between FS and UNIT. The layout places FS and UNIT side by side in the middle of the mirror row, which takes care of gradients but does not touch this random part.

## Status

Not fixed yet. The printed row fs_unit_match_mismatch of signoff/karis_bias.toml shows the figure, and the block's binding row holds UNIT within 10% of 10 uA instead. To bring it under 1% for every seed the mirror devices need more overdrive (a longer, narrower mirror at the same current) and more gate area, weighed against the mirror's headroom at ss_cold.
