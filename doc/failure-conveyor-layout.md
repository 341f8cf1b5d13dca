# Conveyor layout: last drain stripe of the five-finger sinks

## What failed

The first drawing of karis_conveyor did not match its schematic. `signoff extract signoff/karis_conveyor.toml karis_conveyor` reported 14 nfet_01v8 in the layout against 9 in the schematic (parallel ones merged) and 26 nets against 21. The BN net had the gates of the sink row but only one drain, and five nets with a single source/drain each sat at the right-hand stripe of M1, M31, M2, M28 and M3.

## Cause

M1, M2, M3, M28 and M31 have five fingers, so their stripes run from 0 to 5 and the drains are on stripes 1, 3 and 5. The script took the drain list {1 3} from the two- and four-finger devices, so the last stripe of each of these devices was left on a net of its own. M1 is the BN diode, so its third drain was missing from BN as well.

## Fix

The drains of the five-finger devices are {1 3 5}, on the drain bus and, for M1, up to the BN gate bar. LVS then matched.

## Smaller slips caught by the build

- Via stacks that stand alone on metal3 (the X body tap, the GCZ end of R3, the X drains of M4) were under the metal3 minimum area. Each now has a 0.6 um metal3 square.
- A 0.30 um metal1 riser under a via1 pad left a notch against the gate bar of M10. The riser is 0.32 um wide, like the gate straps of draw.tcl.
