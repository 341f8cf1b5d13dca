# Memories: read-back offset that grows hot

## What failed

The lane without light in the extremes frame reads 1.21% of full scale at ff_hot on the drawn channel, against 0.5% for the row zero_input (0.15% at tt, 0.14% at ss_cold; .ci/run of afd3d8b). The same frame with every block from its schematic gives 1.44% (`signoff sim signoff/karis.toml frame --corner ff_hot --at extremes=1 --schematic`, build/zi/sch_ff), so the drawing is not the cause. At the ff process with 27 C the drawn channel gives 0.17% (build/zi/ext_ff27), so the offset comes with temperature. The divider reads 0.06% at zero input at ff_hot (divider_transfer, build/memfix/div), so it is not the divider.

The memories' own bench shows an offset of the same size. In memory_block the read-back of NUM at -2% of full scale is off by -0.16% of full scale at tt and -1.06% at ff_hot (drawn memories, build/memfix/base_mem), and the bench's read-back bow (the row memory_readback_inl) is 0.142, 0.111 and 0.245% at tt, ss_cold and ff_hot against 0.1%.

## What the attempts show

The attempts below edit copies of the drawn memories' extraction and rerun ngspice with signoff's own start-up file. Earlier hand reruns used a start-up file that set only num_threads and so lost signoff's `set ngbehavior=hsa`; those figures (build/zi/drv, build/zi/mem_*) are not used here. Without that setting the unmodified channel extraction reads 2.83% at ff_hot, which also accounts for the 2.78% of the hand run with wider phase drivers (build/zi/ch_drv2).

- memory_block reads its first slot straight after the operating point, and DEN, which stores the same difference in its first two slots, reads back 0.12 points (tt) and 0.30 points (ff_hot) apart. With the pattern run twice and read in the second pass ("warm-up") both agree within 0.02 points and the ff_hot bow falls from 0.245 to 0.141%. memory_block now runs the pattern twice and reads the second pass (0.134, 0.111 and 0.141% as drawn, build/memfix/warm_mem).
- In the second pass NUM carries nearly all of the bow. About 0.055 points of it is B's tracking lag, since the bench holds its ramp flat after SB and B is still settling when it opens. Most of the rest is A's held gate coupling to IN (1.39 fF to LOOP_S), because IN follows B's gate while A holds. Without that coupling the bow is 0.074, 0.055 and 0.095%. The coupling of B and C to their own terminals matters much less than first thought.
- The n half of the sampling switch alone breaks at ss_cold (2.5% bow, with read-backs that drift from slot to slot), so the p half stays.
- Without the phase-line wiring load the block's offset moves by only 0.18 points from tt to ff_hot instead of 0.90, but in the channel the lane without light still reads 1.17% at ff_hot. Without A's coupling to IN it reads 1.25%. The channel's hot zero offset therefore does not come mainly from these memory terms, and its cause is still open.

| Attempt | Offset, tt | Offset, ff_hot | Read-back INL, tt / ss_cold / ff_hot |
|---|---|---|---|
| as drawn, bench as committed (build/memfix/x/base) | -0.16% | -1.06% | 0.142 / 0.111 / 0.245% |
| as drawn, warm-up (build/memfix/x/base2) | -0.05% | -0.77% | 0.134 / 0.111 / 0.141% |
| as drawn, warm-up, ramp ending 600 ns before SB (build/memfix/x/base2e) | -0.05% | -0.77% | 0.080 / - / 0.085% |
| as drawn, warm-up, ramp going on 50 ns past SB (build/memfix/x/base2c) | -0.06% | -0.78% | 0.172 / - / 0.174% |
| n half alone, warm-up (build/memfix/x/nonly2) | -0.42% | -0.65% | 0.144 / 2.46 / 0.144% |
| without g_b to t_b and g_c to t_c, warm-up (build/memfix/x/e1) | -0.16% | -0.88% | 0.141 / - / 0.147% |
| without g_a to LOOP_S (IN), warm-up (build/memfix/x/e2) | +0.20% | -0.53% | 0.074 / 0.055 / 0.095% |
| g to far terminal cut to 0.55 fF in all three cells, warm-up (build/memfix/x/e4) | +0.03% | -0.70% | 0.102 / - / 0.117% |
| n half alone and without g_a to LOOP_S, warm-up (build/memfix/x/e2n) | -0.18% | -0.42% | 0.083 / 2.88 / 0.098% |
| n half alone, g_a to LOOP_S 0.3 fF, warm-up (build/memfix/x/e6) | -0.23% | -0.47% | 0.096 / - / 0.108% |
| phase lines without their wiring load, bench as committed (build/memfix/x/c2) | -0.36% | -0.54% | 0.109 / 0.104 / 0.120% |
| phase lines without their wiring load, warm-up (build/memfix/x/c2w) | -0.38% | -0.67% | 0.110 / 0.105 / 0.128% |
| channel frame, extremes, ff_hot, as drawn rerun by hand (build/memfix/x/ch_base_ff) | zero_out 1.21% | | function 1.64% |
| channel frame, ff_hot, without g_a to IN (build/memfix/x/ch_e2_ff) | zero_out 1.25% | | function 1.62% |
| channel frame, ff_hot, phase lines without wiring load (build/memfix/x/ch_c2_ff) | zero_out 1.17% | | function 1.57% |

## Still open

- A sampling switch in a T, whose middle node is clamped while the cell holds, would keep A's held gate from seeing IN and fits the bow figures above. It has not been drawn.
- The channel's zero offset at ff_hot needs its own search, outside the memories' block terms above.
- Nothing was changed in the schematic or the layout, and both rows stay in signoff/pending with their best figures.
