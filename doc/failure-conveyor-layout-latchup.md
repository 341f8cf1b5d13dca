# Conveyor layout: n-tap reach in the amplifier row

## What failed

With LVS matched, `signoff run signoff/karis_conveyor.toml --only drc,lvs` failed Magic's full rules with 26 markers of LU.3 (p-diffusion farther than 15 um from an n-tap), from the foot of M30 at (20.3, 29) along the pfet row of the loop amplifiers. After the fix below, the same run failed once on rpm.3 + rpm.6 + nsd.5a at (80.1, 49.4).

## Cause

- The amplifier pfets hang from their gate bars at y = 24 um and their sources run up to a single tap row at y = 49 um. The loads M8 and M9 have 24 um fingers, so their lower half and the short devices beside them were 15 to 25 um from that tap.
- R2 stood 0.45 um from the end of the n-tap, inside the 0.525 um that the precision resistor implant needs from N+ diffusion.

## Fix

- A second n-tap runs under the gate bars at y = 22.4 um, inside the same n-well. It reaches VDD on a metal1 line up the right edge of the row to the upper tap, because the gate bars leave no room for the source stripes to come down to it.
- R2 moved 0.4 um to the right, into the gap between the n-well and C2.

Both DRC decks then passed with LVS matched.
