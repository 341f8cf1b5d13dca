# Conveyor tail headroom at VY 0.56 V

The readout sweep moved VY from 0.70 V to 0.56 V (0.62 V at ss_cold, where the resistor runs high). The X amplifier's lvt input pair then sat its common source 0.1 V lower, and the tail M2 lost saturation. The conveyor_headroom bench printed conveyor_m2_mv = -12.3 at ss_cold in the first whole sign-off run.

A native input pair was tried first. The kit models nfet_03v3_nvt only from L = 0.5 to 0.9 um, and with the pair's drains held by the lvt cascodes it fell out of saturation itself (conveyor_m6_mv = -36 at ss_cold).

The fix keeps the lvt pair and works on both sides of the tail:
- the bias mirror M1 to M5 runs at L = 0.5 um instead of 2 um, which halves V_DSAT,
- the tail M2 carries 10 uA instead of 20 uA,
- the pair is 96/2 instead of 32/2, so it sits deeper in weak inversion with a lower V_GS,
- C1 grows from 24 to 28 um square to win back the phase margin that the larger pair's gate load on LINE costs.

With these, conveyor_headroom gives M2 62 mV at ss_cold (82 mV tt, 110 mV ff_hot) and conveyor_loop gives 74, 69 and 63 degrees at ss_cold, tt and ff_hot (runs in build/signoff/hr_CORNER and build/signoff/cl_CORNER).

The nfet pair was later replaced by a folded pfet_01v8_lvt pair when VY came to follow the readout (failure-conveyor-pmos-input.md).
