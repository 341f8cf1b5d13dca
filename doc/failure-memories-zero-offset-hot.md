# Memories: read-back offset that grows hot

## What failed

The lane without light in the extremes frame reads 1.21% of full scale at ff_hot on the drawn channel, against 0.5% for the row zero_input (0.15% at tt, 0.14% at ss_cold; .ci/run of afd3d8b). The same frame with every block from its schematic gives 1.44% (`signoff sim signoff/karis.toml frame --corner ff_hot --at extremes=1 --schematic`, build/zi/sch_ff), so the drawing is not the cause. At the ff process with 27 C the drawn channel gives 0.17% (build/zi/ext_ff27), so the offset comes with temperature.

## Cause

The memories' own bench shows the same offset. In memory_block the read-back of NUM at -2% of full scale is off by -0.16% of full scale at tt and -1.07% at ff_hot (drawn memories, .ci/run of b762bb2), about the channel's zero-input figure with the sign of the read-back. Droop is not it: the settling bench prints 0.009%/us at ff_hot. The temperature term follows the p halves of the sampling switches: with the p switch and its dummy taken out, the offset moves by 0.14 points of full scale from tt to ff_hot instead of 0.91 (attempts below). The p dummy is 0.4 of its switch, set from the charge split at tt, and that split does not hold hot.

## Attempts

Each attempt edits a copy of the drawn memories' extraction in the memory_block run of b762bb2 and reruns ngspice on it (build/zi). The offset is the NUM read-back error at -2%, over full scale.

| Attempt | Offset, tt | Offset, ff_hot | Read-back INL, tt | Read-back INL, ff_hot |
|---|---|---|---|---|
| as drawn | -0.16% | -1.07% | 0.142% | 0.245% |
| phase drivers twice as wide (build/zi/drv) | -0.95% | -0.65% | 0.163% | 0.110% |
| p dummies at half size, W 1.0 (build/zi/mem_pd10_*) | -0.30% | -1.14% | 0.164% | 0.251% |
| n half alone, p switch and p dummy removed (build/zi/mem_nonly_*) | -0.45% | -0.59% | 0.145% | 0.140% |
| n half alone, n dummy W 1.2 (build/zi/mem_n1.2_*) | -0.42% | -0.61% | 0.137% | 0.143% |
| n half alone, n dummy W 1.4 (build/zi/mem_n1.4_*) | -0.39% | -0.64% | 0.129% | 0.146% |

Faster edges and the n half alone both cut the hot offset, but each moves the tt offset the other way, and the n dummy moves the offset by only about 0.03% for each 0.2 um. The driver change was also tried on a copy of the flat channel extraction at ff_hot, where the lane without light read 2.78% (build/zi/ch_drv2); we have not explained the difference from the block figure. None of these brings both corners under 0.5%, so nothing was changed in the schematic or the layout. The row stays in signoff/pending with its best figure.

## Still open

An n-only switch takes away most of the temperature term, and what is left is a steady offset of about -0.4% to -0.6%. At tt its step on B's held gate at the opening is 0.09 mV against 0.24 mV with both halves, but B's gate ends its tracking 0.5 mV higher (0.83165 V against 0.83115 V just before SB falls, build/zi/probe_nonly and build/zi/probe_base), which accounts for the larger read-back error there. The n half alone has the higher on-resistance, so B's loop has not settled to the same point by the end of the integration; we have not yet checked that by a longer tracking time. One way to cancel it is a cell A that differs from B and C, which the common-centroid drawing of three equal cells does not provide.
