# Lane reset release: pedestal below zero input

## What failed

The reset pfet (W 8 um) lifted the node at its release, and the range bench reset to 1.55 V, so the window from 1.5 V to 1.1 V never saw the lift. Run through the real 1.5 V reset and release (range bench, schematic, lane with no light):

| Corner | release_step_mv narrow | release_step_mv wide | fs_ratio |
|---|---|---|---|
| tt | 4.83 | 1.21 | 3.955 |
| ss_cold | 3.71 | 0.91 | 4.024 |
| ff_hot | 6.49 | 1.66 | 3.872 |

On the narrow range 4.8 mV is -1.2% of full scale at zero input, below which the divider clips, and the ratio at ff_hot falls under 3.88.

## Cause

The pfet's channel and overlap charge (about 5.3 fC) goes onto the node when its gate rises. The sampled reset level I_rst is taken with the switch on, so the step is not part of it, and the frame bench compared the output with the node, which hid the offset.

## Fix

- The reset pfet is halved to 4.5 um, with the VRL pair halved too so that their drops at 1.33 uA still nearly match. Either switch settles the wide node in a few ns against 1.6 us of reset.
- A half-size dummy pfet (2.25 um, source and drain on PD, well on VRH) is driven by a third inverter from the reset gate, so it turns on just after the switch opens and takes the charge back.
- The range bench resets to the real 1.5 V and measures each full-scale charge from the release, so the step is part of it. The range MIMs were resized for the drawn lane (20.38 um units).

| Corner | release_step_mv, schematic | release_step_max_mv, extracted | fs_ratio, extracted |
|---|---|---|---|
| tt | -0.085 | 0.247 | 3.977, 3.995 with the resized MIMs |
| ss_cold | -0.066 | 0.203 | 4.037 |
| ff_hot | -0.115 | 0.278 | 3.909 |

Schematic figures are from `signoff sim signoff/karis.toml range` before the lane was drawn; extracted ones from `signoff run signoff/karis_lane.toml`. The step is now held by the row release_step (at most 0.4 mV) and the output at zero input by the row zero_input.

The halved switches give a larger drop difference at two crossings: 0.54 mV at ss, 105 C, 1.62 V and 0.42 mV at ff, -20 C, 1.98 V with passives high, against the 0.4 mV aimed for (range bench on the extracted lane). The drop difference enters only the reference swing, in proportion to the photocurrent, so 0.54 mV is a gain bow of 0.12% at full scale and about 0.03% of INL. We keep the smaller switches for their smaller charge.
