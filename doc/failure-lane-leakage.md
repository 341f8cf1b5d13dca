# Lane switches: leakage at fast, hot and low supply

## What failed

With the lvt transmission gates of the first cut, the range bench passed at the three corners but not at the fast, hot, low-supply crossing (ff, 105 C, 1.62 V).

| Run (range, schematic) | q_narrow_pc | fs_ratio |
|---|---|---|
| ff_hot | 0.403 | 3.94 |
| ff_hot at 1.62 V | 0.514 | 3.07 |

## Cause

A pfet whose gate is held off at VDD has only 0.12 V of gate voltage beyond a 1.5 V source when VDD is 1.62 V. A device-level operating point at ff, 105 C and 1.62 V, with the source at 1.5 V and the drain at 1.1 V, gives 24 nA per um for a pfet_01v8_lvt at 0.35 um and 0.4 nA per um for a pfet_01v8 at 0.15 um. In the narrow range the range MIM, left floating at the reset level, discharged into the node through the open gate, and the VRL switch leaked the node toward 1.1 V. The open reset switch alone would have added a dark current near 1% of the narrow full-scale photocurrent. At 0.2 um the same pfet_01v8 leaks about 2 pA per 10 um.

## Fix

- The VRL switch is a native nfet_03v3_nvt, 3.6 um / 0.5 um, which conducts at 1.1 V at ss_cold with its gate at VDD and is firmly off with its gate at 0 V. A 6 um / 0.2 um pfet_01v8 beside it holds the resistance at hot and low supply.
- The range gate is a native nfet_03v3_nvt and a pfet_01v8 at 0.2 um. In the narrow range a 1 um long pfet holds the range MIM at VRH.
- Every pfet that sees the node, and every driver pfet, is drawn at 0.2 um or longer.

After the fix, the same crossing gives q_narrow_pc 0.404 and fs_ratio 3.928, the same as ff_hot at 1.98 V. Run with `signoff sim signoff/karis.toml range --corner ff_hot --at vdd=1.62`.
