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
