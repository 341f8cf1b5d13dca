# Readout line and the stretch rows

The residual INL and spread both come from the readout's own curvature: triple sampling takes out each lane's gain and offset, but not a gm that changes over the 1.1 V to 1.5 V swing, and a lane's threshold mismatch moves where that curvature sits. A flatter readout line lowers INL and spread together. We tried the levers that keep the specified device, length and swing.

## Line voltage

The readout's drain sits at the line less the select drop. Near the triode edge at the top of the swing its gm flattens, so the INL that the ratio leaves has a minimum in the line voltage. A scratch sweep of the readout (1 um / 0.15 um) and its lvt select switch alone, with the line held by a source and the node by another (ngspice on the kit's corner models; the deck was not kept), gave:

| Line (V) | INL tt (%FS) | INL ss_cold | INL ff_hot |
|---|---|---|---|
| 0.375 | 1.24 | 0.55 | 2.36 |
| 0.425 | 0.46 | 0.86 | 1.63 |
| 0.45 | 0.46 | 0.99 | 1.25 |
| 0.50 | 0.71 | 1.15 | 0.65 |
| 0.55 | 0.84 | 1.24 | 0.27 |
| 0.575 | 0.88 | 1.26 | 0.21 |
| 0.65 | 0.95 | 1.30 | 0.36 |

The best line moves from about 0.375 V at ss_cold to 0.575 V at ff_hot, at a nearly constant share of the saturated current (0.73 to 0.77 of the current at a 1.8 V drain). This is what the VY replica follows: it puts the line at 0.45, 0.54 and 0.65 V at ss_cold, tt and ff_hot (readout_sweep on the drawn lane and bias), 70 to 90 mV above each minimum. Lowering the replica by that much would take the readout's drain below its knee at the top of the swing (row readout_knee, 77 mV of margin at ss, 105 C, 1.62 V), where the readout current depends on the line and the IR drop along LINE would no longer be common to a lane's three samples, so we did not take it.

## Body bias and width

In the same scratch sweep:

- A forward bias of 0.3 V on the readout's p-well (which would need a deep n-well under every lane) brought INL at a 0.45 V line from 0.99% to 0.43% at ss_cold but from 1.25% to 1.72% at ff_hot. It moves the optimum instead of flattening the line, so it was not taken.
- Twice the readout width at the same line lowered INL by 0.1 to 0.3% at tt and ss_cold, through the narrow-width effect, but doubles the readout current (about 250 uA more) and would take the supply over its 600 uA limit.

## Where the stretch rows stand

With the replica and the wider select switch, the sign-off run gives the figures in the README. spread_stretch (0.15%) is met on the drawn channel; inl_stretch (0.5%) is not, with INL between 0.6% and 0.95% over the corners.
