# Divider: gain error from unequal drain voltages

## What failed

The first loop had NUM and DEN diodes on a shared node lifted by an lvt diode, MUNIT's drain on UNIT (the tail gate) and MOUT's drain straight on a 1:1 pfet_01v8_lvt mirror. A DC sweep of the cell at tt (scratch deck with ideal input currents and OUT held at 0.3 V, not a project bench) gave an output 8 to 9% high at NUM = DEN, where the loop should be exact. Lengthening the loop devices from 0.5 um to 2 um did not change it.

## Cause

Two drain-voltage mismatches, each a few percent in weak inversion:

- MOUT ran with 0.45 V across it and MUNIT with 0.21 V. With MOUT's drain forced to the UNIT voltage in the scratch deck the loop error at NUM = DEN fell to zero.
- The output mirror's diode sat near 1.0 V below VDD against an output at 0.3 to 0.58 V.

## Fix

- MUNIT and MOUT each get an nfet_01v8_lvt cascode, with both gates on one bias (IBD through an lvt diode and a res_high_po). Their drains then differ only by the cascodes' gate-source difference.
- The loop sources sit on a res_high_po (RR) instead of a diode, which lowers the loop by about 0.3 V and gives the cascodes room at ss_cold.
- The output mirror uses long devices (L 4 um) in moderate inversion, where the drain-voltage dependence is smaller.

With the fix the same scratch sweep gave under 0.9% at tt and under 1.2% at every corner. The final sizes trade some of this back for settling (see failure-divider-settling.md).

## Left open

A bow remains in divider_transfer: zero error at zero input, rising to about 0.5% of full scale at a 5% input and 1 to 2.6% at mid scale with DEN at 8 uA. We have not yet separated the moderate inversion of the loop devices from the cascodes' gate-source difference, which still grows with ln(I_OUT/I_UNIT).

Scratch DC sweeps of the divider with karis_bias and ideal input currents (DEN at 16 uA, not a project bench) split the bow into the loop (MOUT against MUNIT) and the output mirror (OUT against MOUT):

| corner | loop, worst | mirror, worst |
| --- | --- | --- |
| tt | 0.6% | 1.0% |
| ss_cold | 0.2% | 0.7% |
| ff_hot | 0.9% | 1.6% |

The mirror part comes from drain-induced barrier lowering in MPO0 and MPO1, which run in weak to moderate inversion with 0.5 to 1 V more across MPO1 than across the diode. A wider and shorter mirror with source resistors was worse still, so the error grows as the devices go deeper into weak inversion. The fixes we tried each broke something else:

- A mirror 8 um long cut the mirror part to 0.4% at ff_hot but doubled the 5% settling in the scratch transient (up to 580 ns at ff_hot). Its higher gate-source voltage left MCO only 21 mV over V_DSAT at ss_cold, even with RR shortened to 12 um.
- A cascoded mirror, self-biased through a res_high_po, either put the mirror in triode at small outputs (1.5% at ss_cold) or took MCO's headroom at ss_cold at large ones.
- A cascoded mirror with its own bias from a 1 uA copy of IBD had no room for that copy at ss_cold.
