# Lane level switches: resistance difference

## What failed

The first level switches were a 4 um / 0.15 um pfet_01v8 to VRH and a transmission gate of a 6 um / 0.35 um pfet_01v8_lvt and a 2 um / 0.15 um nfet_01v8_lvt to VRL. The range bench holds each switch on with 1.33 uA through it and compares the two drops, which must differ by less than 0.4 mV.

| Run (range, schematic) | r_rst_ohm | r_ref_ohm | drop_diff_mv |
|---|---|---|---|
| tt | 1271 | 1432 | 0.21 |
| ss_cold | 1404 | 1757 | 0.47 |
| ff_hot | 1124 | 771 | 0.47 |

## Cause

The two switches are different device types, and their resistances move in opposite directions between ss_cold and ff_hot. At about 1.3 kOhm each, a 25% spread is already 0.4 mV at 1.33 uA. The nfet_01v8_lvt half gave almost nothing at 1.1 V, because its gate has only about 0.5 V over the source at 1.62 V.

## Fix

Scaling both switches up by 1.6 brought the difference to 0.26 mV, but that pair was then replaced for leakage (see the leakage note). In the present lane the VRL switch is a native nfet_03v3_nvt with a pfet_01v8 beside it, and the wells of the reset pfet and that pfet sit on VRH, so neither resistance moves with VDD.

| Run (range, schematic) | r_rst_ohm | r_ref_ohm | drop_diff_mv |
|---|---|---|---|
| tt | 773 | 682 | 0.12 |
| ss_cold | 857 | 863 | 0.01 |
| ff_hot | 702 | 623 | 0.10 |
| ff_hot at 1.62 V | 702 | 725 | 0.03 |
| ss_cold at 105 C | 814 | 947 | 0.18 |

Two crossings that the specification does not name come closer to the limit. The ff process at -20 C and 1.98 V gives 0.31 mV, and ss at -20 C and 1.98 V gives 0.33 mV, because the native switch gains gate drive with VDD.
