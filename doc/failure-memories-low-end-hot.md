# Memories: the low end clipped at hot corners

## What failed

With the linearity bench extended to 0 to 100% of full scale (levels at 0, 1 and 2% beside the eight from 5 to 95%), the wide-range INL on the channel extraction was 1.00, 1.05 and 1.46% at tt, ss_cold and ff_hot, and 2.29, 2.00 and 2.84% at tt, ss and ff with 105 C and 1.62 V (`signoff sim signoff/karis.toml linearity` on commit ad68071). At ff, 105 C, 1.62 V the lanes at 0, 1, 2 and 5% all read 0.03 to 0.04% of full scale. The numerator was negative at zero input, and the divider, which cannot follow it below zero, clipped the bottom 2 to 5% of the range. The eight levels from 5 to 95% sat just above that dead zone, and zero_input reads only the clipped output, so no row saw it.

## Cause

A sampled I_rst at a much higher input voltage than B and C sampled their currents, and the conveyor's Z output changes with that voltage.

- IN is the gate-source voltage of whichever cell tracks. A carried J plus I_rst/N, about twice what B carries at zero input (J), so IN sat 0.30 V higher while A sampled: 1.13 V against 0.84 V at ff, 105 C, 1.62 V, and 0.63 V while C sampled (schematic channel, lanes at 0, 2, 10 and 100%).
- The uncascoded Z output (the pfet M25 and the nfet sink M5) loses 1.5 to 5.5 uA per volt on IN at 260 to 290 uA on the line there (conveyor_block swept over IN on a scratch copy). A therefore stored a low reset current. NUM started at -5.9% of full scale, and DEN, sampled 0.5 V below A, read the same error larger, so the gain was 1.20.
- Below zero NUM's divider diode starves, NUM falls to 0.30 V, B's cascode leaves saturation and B's current drops. That sets the flat 0.03 to 0.35% floor.

## Fix

A's J source is held off (its gates on VDD), so A sinks Z alone. At zero input A then samples at nearly the current (I_rst/N against J, 0.88 to 0.98 of it over the corners) and gate voltage of B, within 0.02 V at tt, ss_cold and ff_hot. Z's dependence on IN then cancels in NUM at zero input, and at full scale B and C sample at the same level, so the ratio is exact at both ends and only a small bend is left between them. The switch injection of A and B, now at the same current and gate voltage, cancels in NUM too.

Three smaller changes set the zero-input output inside its row at every corner:

- A's p dummy is 0.65 of its switch (W 1.3) instead of 0.4, because A opens onto IN while B starts to track there. This lowers A's injection most at ff_hot.
- MPA is a quarter unit (0.5 uA), which lowers the memory drain to 0.29 V at ff_hot (0.39 V at tt, 0.45 V at ss_cold).
- M2 is L 0.25 (W/L 40), so its V_DSAT is lower and B keeps its current with NUM near 0.33 V at zero input at ff_hot.

A, B and C keep one cascode loop, so memory_loop, which opens A's loops, still covers B's and C's. The J row keeps A's J as a unit between B's and its dummy, so B and C are matched as before. The supply falls by about 25 uA.

Figures on scratch copies of the schematic memories (frame with wide lanes at 0, 1, 2 and 100%, and the extremes frame for zero_input; the copies were not kept):

| Change | zero_input tt / ss_cold / ff_hot |
|---|---|
| none (NUM below zero, output on its floor) | 0.13 / 0.13 / 0.31 |
| A's J off | 0.27 / 0.33 / 0.61 |
| and A's dummies p 1.2, n 1.1 | 0.24 / 0.34 / 0.54 |
| and A's dummies p 1.3, n 1.2 | 0.26 / 0.40 / 0.54 |
| and M2 W 20 in B and C | 0.27 / 0.41 / 0.49 |
| and M2 W 20, MPA W 1 in B and C | 0.26 / 0.39 / 0.47 |
| and M2 W 20, MPA W 1 in every cell | 0.26 / 0.38 / 0.43 |
| and M2 L 0.25, MPA W 1 in every cell | not run / not run / 0.40 |

Before A's J was turned off, a shorter M1 in A (L 2, W/L twice B's) was tried for the same purpose. It brought IN within 0.02 V too, but A then carried twice B's current with twice its gm, and its injection left 0.93% at zero input at ff_hot in the wide frame.

The extraction with n dummy 1.2 read 0.35, 0.43 and 0.46%, closer to the limit than the schematic, so A's n dummy went back to half size (W 1). The design as drawn reads 0.26, 0.32 and 0.40% (channel extraction, `signoff sim signoff/karis.toml frame --at extremes=1`).

## What is left

- INL over 0 to 100% is the readout's and divider's bow, 0.8% high at mid scale and 0.8 to 1.0% low at 100%. At tt it is 1.02%, about as before.
- The function row rose by about 0.8 points (2.8% at tt against 2.0%), since the Z error no longer offsets part of the chain's gain error.
- The low end still bends by 0.1 to 0.3% below 2% input: B leaves its compliance as NUM falls toward 0.33 V at ff_hot.
- The numerator is still clipped at zero input at five of the twelve crossings, ff_hot among them (doc/crossings.md, `make linearity-crossings`). The case is open in signoff/pending.

## Probes after the fix

Scratch runs on the design of commit 1bc9de1, none kept. "Offset" is the one extrapolated from the 1 and 2% levels (twice the 1% reading less the 2% reading), in % of full scale.

- **Floor, not offset.** Channel extraction, wide lanes at 0, 1, 2 and 100%, ff with 1.98 V and 105 C: the lanes read 0.41, 1.14 and 2.30%. The offset is -0.01%. With all three lanes at 0% they read 0.409, 0.411 and 0.414%, so the short first step is not a lane offset. At ff with 1.62 V the offset is -0.30% (105 C) and -0.61% (-20 C), against readings at 0% of 0.33 and 0.17%. The zero_input row at ff_hot (0.40%) reads this floor.
- **Where the floor comes from.** Schematic channel, same frame, at the output strobe of the dark lane with ff and 1.62 V: B's cascode M2 keeps 0.015 V (105 C) and 0.003 V (-20 C) of V_DS, against a V_DSAT of 0.21 and 0.26 V. NUM's diode carries 31 and 0.3 nA. B's current gives way until NUM carries that floor.
- **A's n dummy.** A's gate steps by +0.65 mV at its opening at ff_hot and by +0.19 mV at 1.62 V, 105 C; B's steps by 1.04 and 1.20 mV. The half-size n dummy takes back more charge than A's switch leaves on the gate, so A's step follows the supply. With the n dummy at the minimum width, 0.42 um, on a copy of the extraction, A's step is -0.34 and -0.50 mV. The offset no longer falls with the supply at 105 C (-0.35 and -0.36%), but it is 0.35% lower at ff_hot, and -0.71% at -20 C.
- **Z's conductance.** The conveyor's Z output loses 1.3 to 1.9 uA per volt on IN (conveyor_block's surroundings, operating points at 200 to 300 uA on the line). Most of it is the pfet M25 (0.8 to 1.6 uS); the sink M5 adds 0.4 to 0.5 uS. On the schematic, a pfet cascode on M25 (gate held 0.95 V below VDD by an ideal source) and M5 at L 2 moved the offset at ff from -0.23, -0.35 and -0.79% to +0.11, +0.05 and -0.32% (1.98 V 105 C, 1.62 V 105 C, 1.62 V -20 C). The -20 C case stays below zero, so Z is not its main cause.
- **What would mend it.** The floor goes only if B keeps its current with NUM near 0.3 V, or if NUM does not fall there. The architecture's memory-headroom item plans this: B and C drive the divider through a stage that holds their terminals at a fixed potential, with a small standing current removed before the divider. With the floor gone, A's n dummy and a cascoded Z are the two levers found on the offset's spread over the crossings; whether that spread then fits above zero with zero_input under 0.5% was not run. That stage is not built.
