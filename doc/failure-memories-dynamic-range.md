# Memories: dynamic range below 48 dB

## What failed

The noise bench gave dr_db = 43.2 at tt, 43.8 at ss_cold and 42.4 at ff_hot. The sampled memory noise was 0.58 to 0.76% of full scale, against 0.25% budgeted. The plan blamed the loop amplifier's excess noise.

## Cause

A `.noise` run with a contribution for every device (tt, gate of A while it tracks, a scratch deck, not kept) split the 210 uV on the gate as follows:

| Source | Share of the noise power |
| --- | --- |
| memory transistor M1a, thermal and 1/f | 44% |
| bias chain into J (IBM mirror, VBP diode and the bias cell) | 30% |
| conveyor Z output and lane readout, sampled | 16% |
| J source and its cascode | 9% |
| loop amplifier M3a | under 1% |

The loop amplifier is not the excess. The excess comes from the bias noise on VBP, which every J passes on in full, and from the high gm of the nfet_01v8 memory (W 6, L 1) at its 48 uA.

We also found that the overdrive is not limited by the terminal. At ss_cold the terminal of A sits at 0.87 V with 408 mV left on its J cascode (memory_track on the first cut), but at ff_hot the memory drain (0.43 V, set by the loop amplifier) leaves only 157 mV above V_DSAT at 52 uA (scratch sweep). The drain, which cannot rise because B and C drive divider inputs as low as 0.44 V, is what bounds the overdrive.

## Fix

- The memory is an nfet_01v8_lvt of W 6, L 4. Its gm at A's current is about half that of the first cut, its gate area (24 um2) cuts the 1/f part, and at ss_cold its gate at 50 uA stays at 0.98 V, inside the 1.1 V that the terminal allows.
- The hold capacitor is 20 um by 20 um (0.81 pF, with the gate about 0.95 pF).
- The J gates sit on their own node VBJ, filtered by 70 kOhm and 3.2 pF to VDD, so the bias noise above about 0.3 MHz does not reach the samples.
- J is 13 units (26 uA, see failure-memories-tracking-lag.md). The VBP units are L 4 instead of L 2, which lowers the gm of J by 1.4 at the same current, and the IBM mirror is W 8, L 4 for less 1/f.

The noise bench now gives dr_db = 50.22 at tt, 50.36 at ss_cold and 50.29 at ff_hot, and 51.27 at ff, 1.98 V, -20 C with resistors and capacitors high (`signoff sim signoff/karis.toml noise --corner CORNER --schematic`). The sampled share is 0.24 to 0.28% of full scale. With the lanes, conveyor, divider and bias from their extractions the same bench gave 50.64, 50.81 and 50.66 dB.

## Left open

The aim of 51 dB is reached only at the fast and cold crossing. More gate capacitance lengthens B's tracking lag in proportion (see failure-memories-tracking-lag.md), and half of what remains comes from the conveyor, the lane readout and the bias cell.
