# Memories: zero-input offset that grows hot

## What failed

The lane without light in the extremes frame read 1.21% of full scale at ff_hot on the drawn channel, against 0.5% for the row zero_input (0.15% at tt, 0.14% at ss_cold; .ci/run of afd3d8b). The same frame with every block from its schematic gave 1.44% (`signoff sim signoff/karis.toml frame --corner ff_hot --at extremes=1 --schematic`), so the drawing was not the cause. At the ff process with 27 C the drawn channel gave 0.17%, so the offset came with temperature. The divider reads 0.06% at zero input at ff_hot in divider_transfer, where its inputs are ideal current sources.

## Cause

B cannot hold its current when its terminal falls as low as the divider pulls NUM at zero input.

- At zero input the stored difference is about zero, or slightly negative from the release step. NUM's diode in the divider then has almost no current, and its voltage falls until B's output error feeds it. The output at zero input is therefore set by where B's output compliance ends, not by what B stored.
- B's regulated cascode holds the memory drain at the gate-source voltage of its loop amplifier M3: 0.425 V at ff_hot, 0.49 V at tt and 0.54 V at ss_cold. B's terminal needs that plus the V_DSAT of the cascode M2.
  - Below that, M2 drops into triode and the drain falls. The memory transistor then sinks less, and B sources more.
  - A transient with NUM stepped from 0.35 to 0.75 V in one output phase showed this (schematic memories, slot 0 of memory_block). At ff_hot, B's read-back was within 0.02 uA of its stored value from 0.45 V up, but 1.5 uA (9% of full scale) high at 0.35 V.
- In the frame at ff_hot, NUM sat at 0.388 V in the output phase of the lane without light and was still creeping up at its end (extraction); at ff with 27 C it sat at 0.41 V. Nothing else in the channel moved with temperature: A's held gate stepped by 1.25 mV at both temperatures and B's gate moved by under 0.1 mV from sample to output.
- The row memory_readback_inl never saw this, because memory_block holds NUM at 0.75 V. With NUM at 0.39 V instead, the same bench read slot 0 3.6% high at ff_hot and 3.1% high at tt. At 0.55 V the shift was 0.25 points.

## Fix

A lower memory drain, from a wider loop amplifier on less current, moves B's compliance down toward the divider's zero-input voltage.

- M3 is 20 um by 0.5 um in two fingers (W/L 40), up from 5 um by 1 um.
- Its load MPA is half a unit (W 2 um, 1 uA).
- Both changes are the same in A, B and C, which stay one drawing.

At ff_hot the memory drain falls from 0.425 V to 0.32 V (0.49 to 0.41 V at tt, 0.54 to 0.47 V at ss_cold, a scratch probe of the schematic memories). With NUM at 0.35 V, B then reads back 0.08 uA (0.5% of full scale) high at ff_hot, against 1.5 uA before.

Variants tried on copies of the schematic memories (drain at ff_hot / tt / ss_cold) and in the frame at ff_hot on the schematic channel:

| M3, MPA | drain, V | zero_out at ff_hot |
|---|---|---|
| 5/1, 4/4 (as before) | 0.425 / 0.491 / 0.540 | 1.44% |
| 10/0.5 (nf 2), 4/4 | 0.384 / 0.462 / 0.520 | not run |
| 10/0.5 (nf 2), 2/4 | 0.356 / 0.440 / 0.499 | not run |
| 20/0.5, 4/4 | 0.349 / 0.433 / 0.494 | 0.52% |
| 20/0.5, 2/4 (chosen) | 0.317 / 0.406 / 0.469 | 0.33% |
| 40/0.5, 4/4 | not run | 0.28% |

The 40 um M3 read 0.25% on the drawn channel, but its gate loads the drain node. That cut the memory loop's phase margin on the extraction to 63 to 65 degrees, against 70.6 to 77.5 degrees for the chosen sizes (the `.ci/run` of commit 11239cf; 70.8 to 80.7 before). Its read-back bow was no better (0.146, 0.106 and 0.165%).

Results with the chosen sizes, drawn memories and channel, DRC and LVS clean:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| zero_input, schematic | 0.13% | 0.13% | 0.31% | `make schematic-results` on commit 11239cf |
| zero_input, extraction | 0.15% | 0.15% | 0.27% | the `.ci/run` of commit 11239cf |
| function_extremes, extraction | 1.48% | 1.42% | 1.68% | the `.ci/run` of commit 11239cf |
| memory_stability, extraction | 77.5 deg | 70.6 deg | 76.4 deg | the `.ci/run` of commit 11239cf |
| memory_readback_inl, extraction | 0.146% | 0.108% | 0.164% | the `.ci/run` of commit 11239cf |

The read-back bow, below, is a little larger than before (0.134, 0.111 and 0.141%). The 40 um M3 on the full load current gave the same bow (0.146, 0.106 and 0.165%), so it follows the lower drain rather than MPA's current; how was not separated. That row stays open.

# Memories: read-back bow (still open)

## What the attempts show (before the fix above)

The attempts below edit copies of the drawn memories' extraction and rerun ngspice with signoff's own start-up file. Earlier hand reruns used a start-up file that set only num_threads and so lost signoff's `set ngbehavior=hsa`; those figures are not used here. Without that setting the unmodified channel extraction reads 2.83% at ff_hot, which also accounts for the 2.78% of the hand run with wider phase drivers.

- memory_block reads its first slot straight after the operating point, and DEN, which stores the same difference in its first two slots, reads back 0.12 points (tt) and 0.30 points (ff_hot) apart. With the pattern run twice and read in the second pass ("warm-up") both agree within 0.02 points and the ff_hot bow falls from 0.245 to 0.141%. memory_block now runs the pattern twice and reads the second pass (0.134, 0.111 and 0.141% as drawn).
- In the second pass NUM carries nearly all of the bow. About 0.055 points of it is B's tracking lag, since the bench holds its ramp flat after SB and B is still settling when it opens. Most of the rest is A's held gate coupling to IN (1.39 fF to LOOP_S), because IN follows B's gate while A holds. Without that coupling the bow is 0.074, 0.055 and 0.095%. The coupling of B and C to their own terminals matters much less than first thought.
- The n half of the sampling switch alone breaks at ss_cold (2.5% bow, with read-backs that drift from slot to slot), so the p half stays.
- Without the phase-line wiring load the block's offset moves by only 0.18 points from tt to ff_hot instead of 0.90, but in the channel the lane without light still reads 1.17% at ff_hot. Without A's coupling to IN it reads 1.25%. The channel's hot zero offset therefore did not come mainly from these memory terms; its cause is given above.

| Attempt | Offset, tt | Offset, ff_hot | Read-back INL, tt / ss_cold / ff_hot |
|---|---|---|---|
| as drawn, bench as committed | -0.16% | -1.06% | 0.142 / 0.111 / 0.245% |
| as drawn, warm-up | -0.05% | -0.77% | 0.134 / 0.111 / 0.141% |
| as drawn, warm-up, ramp ending 600 ns before SB | -0.05% | -0.77% | 0.080 / - / 0.085% |
| as drawn, warm-up, ramp going on 50 ns past SB | -0.06% | -0.78% | 0.172 / - / 0.174% |
| n half alone, warm-up | -0.42% | -0.65% | 0.144 / 2.46 / 0.144% |
| without g_b to t_b and g_c to t_c, warm-up | -0.16% | -0.88% | 0.141 / - / 0.147% |
| without g_a to LOOP_S (IN), warm-up | +0.20% | -0.53% | 0.074 / 0.055 / 0.095% |
| g to far terminal cut to 0.55 fF in all three cells, warm-up | +0.03% | -0.70% | 0.102 / - / 0.117% |
| n half alone and without g_a to LOOP_S, warm-up | -0.18% | -0.42% | 0.083 / 2.88 / 0.098% |
| n half alone, g_a to LOOP_S 0.3 fF, warm-up | -0.23% | -0.47% | 0.096 / - / 0.108% |
| phase lines without their wiring load, bench as committed | -0.36% | -0.54% | 0.109 / 0.104 / 0.120% |
| phase lines without their wiring load, warm-up | -0.38% | -0.67% | 0.110 / 0.105 / 0.128% |
| channel frame, extremes, ff_hot, as drawn rerun by hand | zero_out 1.21% | | function 1.64% |
| channel frame, ff_hot, without g_a to IN | zero_out 1.25% | | function 1.62% |
| channel frame, ff_hot, phase lines without wiring load | zero_out 1.17% | | function 1.57% |

## Still open

- A sampling switch in a T, whose middle node is clamped while the cell holds, would keep A's held gate from seeing IN and fits the bow figures above. It has not been drawn.
- The channel's zero offset at ff_hot is found and mended above. The attempts in this section could not find it because they edited the memories' block terms, not B's output compliance.
- memory_readback_inl stays in signoff/pending with its figure from the chosen sizes.
