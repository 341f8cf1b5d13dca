# Conveyor input stage at a low VY

## What failed

The X amplifier compared X with Y on an nfet_01v8_lvt pair (M6, M7) over the tail M2. The pair's common source sits one lvt V_GS below Y, so M2 needs Y near 0.56 V. At ss, -20 C, 1.62 V with low resistors and capacitors VY fell to 0.44 V and M2 was 31 mV below V_DSAT (conveyor_headroom, conveyor_m2_mv = -30.7). With VY from the readout replica (failure-bias-vy-resistor.md) the line sits at 0.46 V at ss_cold, so the nfet pair could no longer work at a signoff corner.

## Cause

An nfet input pair needs Y above its V_GS plus the tail's V_DSAT, about 0.5 V at ss_cold even for a wide lvt pair in weak inversion. A Y that follows the readout spends its lowest values exactly there.

## Fix

The input stage is folded.

- M6 and M7 are a pfet_01v8_lvt pair (48 um by 2 um) on the tail M29 (10 uA from VDD, mirrored from M30, which M31 feeds from BN). The pair's common source sits one PMOS V_SG above Y, so the tail keeps 0.2 V over V_DSAT at ss_cold.
- The pair drains fold into the sinks M2 and M28 (10 uA each). The lvt cascodes M26 and M27 stay as they were and still hold both pair drains at the same voltage, so the DIBL offset stays small.
- The loads M8 and M9, the output GC and the compensation are unchanged. The X loop crosses over at about the same frequency (5.3 MHz at tt) and its phase margin rose by 6 degrees at tt and ff_hot.

The conveyor draws 21 uA more (64 uA at tt with no line current, against 43 uA).

## Results

conveyor_headroom at 1.1 times the largest line current and conveyor_loop over 0 to 300 uA, with VY from the replica and the extracted lanes as the line load.

| Run | least conveyor margin (mV) | x_error_mv | pm_x_deg | pm_source_deg |
|---|---|---|---|---|
| tt | 259 (M3) | 0.59 | 75.2 | 77.9 |
| ss_cold | 217 (M29) | 0.78 | 81.0 | 84.8 |
| ff_hot | 160 (M10) | 1.67 | 69.7 | 72.0 |
| ss_cold at 105 C | 197 (M25) | 0.37 | 76.8 | 80.7 |
| ff_hot at 1.62 V | 165 (M10) | 0.97 | 70.2 | 71.5 |
| ss, -20 C, 1.62 V, passives low | 195 (M3) | 0.75 | 74.6 | 74.8 |
| ff, -20 C, 1.98 V, passives high | 331 (M3) | 0.89 | 79.3 | 85.6 |

The least margin of the row conveyor_headroom now comes from the bias mirror (bias_m11_mv, 85 mV at the slow and low crossing), which this change did not touch.
