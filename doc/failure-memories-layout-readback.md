# Memories layout: read-back bends on the extraction

## What failed

The row memory_readback_inl of signoff/karis_memories.toml holds the memories to their 0.1% share of the INL budget. On the schematic, memory_block gives 0.042, 0.042 and 0.078% of full scale at tt, ss_cold and ff_hot (`signoff sim signoff/karis_memories.toml memory_block --corner C --samples 0 -j 1 --schematic`). The first LVS-clean drawing gave 0.155% at tt on its extraction, with a read-back error of 1.00%.

## Cause

We removed groups of capacitors from the extracted netlist of the tt run and ran ngspice again on the copies (scratch copies, not kept). Two groups account for nearly all of the difference:

- Each held gate couples to its switch source: 1.6 fF from g_b to t_b and 1.4 fF from g_a to LOOP_S. About 0.55 fF of it lies inside the two switches, whose stripes are 0.48 and 0.64 um apart, and the rest is the wiring of the switch row. t sits at IN (about 0.99 V) while B samples and at NUM (0.75 V) while B is read, so the held current moves by gm times that step through the coupling, and gm changes over the stored range.
- The phase lines carry 15 to 18 fF of wiring (smp_b 18 fF, smpn_b 15 fF), because the drivers stand in the row under the J sources and each line runs about 55 um up to the switches at the top of its column. The slower edges change the charge that the half-size dummies cancel. This dominates at ff_hot.

| Extracted netlist | INL, tt (%FS) | error, tt (%FS) | INL, ff_hot (%FS) |
|---|---|---|---|
| as extracted | 0.129 | 0.634 | 0.241 |
| without gate to switch source | 0.095 | 0.808 | 0.225 |
| without the phase line load | 0.098 | 0.741 | 0.107 |
| without either | 0.045 | 0.539 | 0.087 |
| without any parasitic | 0.038 | 0.255 | 0.065 |

The ff_hot column comes from the same bench on the drawing made before the pins moved to the left edge, with the same devices and wiring in the core.

## Fix

- g runs on metal4 over the switches, the switch source bar sits 1.0 um under the switch centres, away from the M1 gate bar, and the s riser no longer crosses the M1 gate. This took g_b to t_b from 2.0 to 1.6 fF and the tt figures to 0.129% INL and 0.634% error.
- The row is still missed at tt and ff_hot: 0.129, 0.092 and 0.241% at tt, ss_cold and ff_hot (`signoff run signoff/karis_memories.toml -j 1`). The drawing cannot remove the coupling inside the switches, and the phase line load follows from the floor plan. What is left is open: phase drivers sized for the drawn load, or an injection cancellation that does not depend on the edge rate, in the schematic; or a floor plan with each cell's drivers beside its switches.

## Later attempts

Fifteen more attempts on copies of the extraction are recorded in the note on the hot read-back offset. They show that the bench's first slot is read before the memories have settled, that most of the remaining bow comes from A's held gate coupling to IN rather than from B's and C's own terminals, and that the n half of the switch alone breaks at ss_cold. None meets 0.1% at all three corners as drawn, so the drawing is unchanged and the row stays pending.
