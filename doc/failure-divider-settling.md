# Divider: settling at a 5% input

## What failed

With the accurate sizes (loop devices 400 um by 1 um, output mirror 32 um by 8 um) divider_transfer at tt gave settle_ns = 718 from the keep-alive state and never settled within 2 us from a cold start (no input current before the output phase). The budget is 300 ns for the divider at a 5% input.

## Cause

At a 5% input NUM carries 0.8 uA and the output 0.5 uA. Both the NUM node (two loop gates) and the mirror gate node are then driven by sub-uA currents, and each was several pF, so each has a time constant of 100 to 400 ns. From a cold start the NUM node must first charge from near VSS with the same 0.8 uA.

## Fix

- The memories keep 1 uA in each of NUM and DEN while OUT_EN is low (MPKnum, MPKden and their switches), so the divider leaves the output phase's start from a live state near a small input.
- The loop devices are 200 um by 0.5 um and the output mirror 16 um by 4 um, which brings the node capacitances down about four times.

divider_transfer at tt then gives settle_ns = 292 from the keep-alive state. Both changes had to be made together. Shrinking either the loop or the mirror alone left the settling near 700 ns.

## Cost

The smaller devices raise the worst transfer error at tt from 1.6% to 2.6% of full scale, see failure-divider-drain-voltage.md.

With UNIT and IBD from karis_bias, the 10 um tail and the 2 pF on UNIT (failure-divider-unit-compliance.md), divider_transfer gives settle_ns = 350 at tt, 412 at ss_cold and 343 at ff_hot (runs divfix_dt_c_tt, divfix_dt_c_ss_cold and divfix_dt_c_ff_hot).
