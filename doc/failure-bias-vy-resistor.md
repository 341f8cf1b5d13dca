# Bias: VY from a resistor

## What failed

VY was 5 uA of the bias mirror in a res_high_po, so it followed the resistor corner and not the readout. It was 0.56 V at tt, 0.58 V at ss_cold (resistors high) and 0.44 V with slow transistors and low resistors. At that last crossing (ss, -20 C, 1.62 V, resistors and capacitors low) the conveyor's input tail M2 sat 31 mV below V_DSAT (conveyor_headroom, conveyor_m2_mv = -30.7).

The fixed line also left the readout curvature where the corner put it. With the line at 0.56 V the readout INL left by the ratio was 1.16% at ss_cold and 1.07% at ff, 105 C, 1.62 V (readout_sweep, schematic lane), while a sweep of the line voltage puts the best INL near 0.45 V at ss_cold and near 0.65 V at ff_hot.

## Cause

The readout's drain must sit a little above its knee at the top of the swing, and the knee moves with the readout's threshold and mobility, not with a poly resistor. The resistor moved VY the wrong way at the slow and low crossing.

## Fix

VY is now the source of M7, a replica of the readout (nfet_01v8, two 0.42 um fingers at L = 0.15 um) with its gate on VRH and its body on VSS. Its load M8 is an nfet_01v8 of 0.42 um by 1.2 um, also gated by VRH, which works in triode as a MOS resistor. karis_bias gets a VRH input for both.

- A replica on a fixed current tracks the threshold about 1.5 times as strongly as the temperature. In scratch operating-point runs (not kept) a single finger on 10 uA put VY at 0.65 V at ff, 105 C, 1.62 V, where the select drop is then 103 mV, and at 0.50 V at ss, 105 C, where the readout INL is 1.2%.
- M8 draws less current when mobility falls, which lifts VY when hot, and more at ff, which holds VY back at the fast corner. The second finger of M7 lowers the replica's current density, so the process part of VY shrinks further.
- The replica and its load draw 23 uA at tt and 32 uA at ff, -20 C, 1.98 V, in place of the 5 uA of the old VY branch.

M8 is left out of the headroom figure of conveyor_headroom, because it is a resistor and not a current source.

## Results

readout_sweep now holds the line with the real conveyor at the replica's VY and prints the readout's V_DS over its V_DSAT with the node 7 mV above VRH (knee_margin_mv, row readout_knee, at least 50 mV). The lane is its Magic extraction, which is the default view since the lane was drawn.

| Run (readout_sweep) | vy_v | knee_margin_mv | select_drop_mv | inl_pct |
|---|---|---|---|---|
| tt | 0.537 | 179 | 60.6 | 0.79 |
| ss_cold | 0.461 | 127 | 64.4 | 1.03 |
| ff_hot | 0.628 | 214 | 63.4 | 0.30 |
| ss_cold at 105 C | 0.539 | 74 | 87.7 | 0.47 |
| ff_hot at 1.62 V | 0.610 | 163 | 95.4 | 0.29 |
| ss, -20 C, 1.62 V, passives low | 0.461 | 127 | 64.4 | 1.03 |
| ff, -20 C, 1.98 V, passives high | 0.549 | 259 | 47.5 | 0.57 |

The extracted readout carries about 5% more current than the schematic one, and its best line voltage for INL is about 50 mV lower (0.40 V or less at ss_cold, 0.45 V at tt). VY cannot follow it down at ss_cold, because the knee margin at ss, 105 C is the tightest figure. With the old fixed line (0.58 V at ss_cold) the extracted readout gives 1.28% there.

The whole channel gains more than the readout alone. Linearity at ss_cold on the schematic went from 0.89% to 0.52% (`signoff sim signoff/karis.toml linearity --corner ss_cold --schematic`, before and after the change).

The conveyor's input stage had to change with it (failure-conveyor-pmos-input.md).
