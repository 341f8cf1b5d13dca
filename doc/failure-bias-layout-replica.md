# Bias layout: VY moves on the extraction

## What failed

The drawn karis_bias passes DRC and LVS, but its extraction puts VY up to 26 mV away from the schematic's (bias_block bench, `signoff sim signoff/karis_bias.toml bias_block --corner C --samples 0 -j 1`, with and without `--schematic`):

| Corner | vy_v, schematic | vy_v, extracted |
|---|---|---|
| tt | 0.5374 | 0.5433 |
| ss_cold | 0.4609 | 0.4475 |
| ff_hot | 0.6278 | 0.6541 |

At ss_cold the line falls under the 0.45 V planned for it, and at ff_hot it rises past the 0.63 V at which the conveyor's X amplifier was shown. The printed row vy_window of signoff/karis_bias.toml shows the miss.

## Cause

The schematic gives the replica M7 as one instance, W = 0.84 um with nf = 2. ngspice models that instance with the parameters of a 0.84 um wide device, while the layout has two 0.42 um fingers, and Magic extracts them as two separate W = 0.42 um devices. In scratch operating-point runs at ff_hot (M7 and M8 alone, gate at 1.5 V), one W = 0.84, nf = 2 instance gave 0.628 V and two W = 0.42 instances gave 0.653 V. The layout matches the schematic device for device, and LVS merges the two fingers, so no check sees the difference.

The lane's readout, which the replica follows, is a single finger, so the extracted replica is the one that models the drawn circuit.

## Effect on the line

readout_sweep with the bias taken from its extraction (a scratch configuration that includes signoff/karis.toml and gives karis_bias its layout, against the same sweep with the bias from its schematic):

| Run | select_drop_mv, bias schematic | select_drop_mv, bias extracted | knee_margin_mv, bias schematic | knee_margin_mv, bias extracted |
|---|---|---|---|---|
| tt | 60.6 | 61.2 | 178.8 | 184.0 |
| ss_cold | 64.4 | 62.2 | 126.9 | 115.8 |
| ff_hot | 63.4 | 65.7 | 214.5 | 238.5 |
| ff_hot at 1.62 V | 95.4 | 101.0 | 163.4 | 183.6 |

The rows select_drop and readout_knee still hold at the three corners, but at the fast, hot, low-supply crossing the select drop goes over its 100 mV.

## Fix

The schematic now gives M7 as two repeated W = 0.42 um instances, so it simulates what is drawn, and M8 is kept: the replica then follows the single-finger readout. The select switch of the lane was widened from 5 um to 6.25 um (five drawn parts), which takes the drop at the crossing back under the limit with margin. readout_sweep on the extracted lane and bias (`signoff sim` of signoff/karis.toml with two extra corners for the passives crossings):

| Corner | vy_v | select_drop_mv | knee_margin_mv |
|---|---|---|---|
| tt | 0.543 | 49.4 | 195.9 |
| ss_cold | 0.448 | 50.5 | 127.6 |
| ff_hot | 0.654 | 53.0 | 251.5 |
| ss, 105 C, 1.62 V | 0.524 | 69.3 | 77.5 |
| ff, 105 C, 1.62 V | 0.636 | 82.9 | 201.9 |

The fast, hot, low-supply case is kept as the row select_drop_low_supply.
