# Divider layout: folded RB lifts the cascode bias

## What failed

The first drawing folded RB (W 1 um, L 80 um) into five 16 um bars in series beside RR, to fit the height of the loop row. LVS matched, because the sign-off merges series bars of equal width. On the extraction, divider_transfer gave headroom_mv = 110.3 at tt and 58.6 at ss_cold, against 125.9 and 74.8 on the schematic. The 50 mV rule on every stacked device was still met, but a third of its margin at ss_cold was gone.

## Cause

Every res_high_po instance carries the resistance of its two contact heads, so five bars are about 1.8 kOhm (7%) more than one bar of the same total length. At 10 uA this lifts m, and with it IBD, by 18 mV. The cascode sources xu and xo follow, so MCU and MCO lose 15 mV of drain room while MUNIT and MOUT gain it. The merge in LVS hides the difference.

## Fix

RB and RR are drawn as single straight bars under the loop row, each one kit device as in the schematic. RB now runs along the whole row (84 um with its heads).

With the straight bars, divider_transfer on the extraction gives headroom_mv = 125.6 at tt and 74.9 at ss_cold, the schematic's figures within 0.3 mV (with the divider extracted and karis_bias from its schematic).
