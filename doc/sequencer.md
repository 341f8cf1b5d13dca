# Sequencer

The sequencer (rtl/karis_sequencer.sv) drives the four lanes, the three memories and the output phase from the 20 MHz bench clock. It counts 80 cycles per slot and four slots per frame, and every output comes straight from a flop, so no switch gate sees a decoder glitch. In the channel benches it runs in ngspice's d_cosim through rtl/karis_sequencer_cosim.sv, built by `make cosim`.

| Port | Direction | Function |
|---|---|---|
| CLK | in | 20 MHz bench clock, 50 ns cycle |
| RST_N | in | asynchronous reset, active low |
| MODE | in | 1: C sampled only in lane 0's slot (offset subtraction alone) |
| RSTH_N[3:0] | out | low: lane held at VRH by its reset switch |
| RSTL_N[3:0] | out | low: lane at VRL through its reference switch |
| SEL[3:0] | out | select switch of each lane |
| SA, SB, SC | out | memory A, B or C tracks while high |
| OUT_EN | out | output phase, B and C drive the divider |
| LANE[1:0] | out | lane of the current slot, whose result is on the output in its output phase |
| STROBE | out | result valid, last cycle of each slot |

## Slot timing

The first rising CLK edge after RST_N rises starts cycle 0 of lane 0's slot. Cycle k runs from the k-th rising edge of the slot to the next one. In lane n's slot the outputs are:

| Output | Cycles of lane n's slot | Outside lane n's slot |
|---|---|---|
| SEL[n] | high from the falling edge in cycle 0 through cycle 79 | low |
| RSTH_N[n] | high (reset switch off) in 12 to 58 | low |
| RSTL_N[n] | low (reference switch on) in 43 to 57 | high |
| SA | high in 0 to 10 and 57 to 79 | |
| SB | high in 11 to 41 | |
| SC | high in 42 to 56 | |
| OUT_EN | high in 60 to 79 | |
| STROBE | high in 79, from the second frame after reset on | |
| LANE | n in all 80 cycles | |

SEL of the old lane falls on the rising edge that starts the new slot, and the new lane's SEL rises on the falling edge half a cycle later (break before make). The integration window is the 30 cycles from the release at the start of cycle 12 to B's opening at the end of cycle 41. Exactly one of SA, SB and SC is high at any time.

Every memory opens at least one cycle before the next edge of a lane switch: A one cycle before the release, B one cycle before the reference switch closes, and C at the end of cycle 56, one cycle before the reference switch opens at the start of cycle 58. The architecture's Timing table has C open at the end of cycle 57, on the very edge that opens the reference switch, which is the fault that the design review's case R10 names; its fix, the one-cycle rule, is what the RTL follows. A then tracks from cycle 57.

## First frame

The first frame after reset carries a start-up error, so STROBE stays low through all four slots of that frame. A flop set on the last cycle of the first frame enables STROBE from the second frame on. No other output depends on it, so the analog benches, which read the second frame, see the same edges as before.

## MODE

In MODE 1, C tracks only in lane 0's slot and holds its sample for the rest of the frame. In the other slots A takes over from B at cycle 42 and tracks to cycle 10 of the next slot, while SC stays low.

MODE is sampled once per slot, on the rising edge that starts cycle 0, and the whole slot runs in that mode. A change in the middle of a frame therefore takes effect from the next slot on, and never cuts a C window short. Only SA and SC depend on MODE, and only from cycle 42 on, so the sampling flop has 42 cycles to settle if MODE moves at the sampling edge. After a change to MODE 1, the slots before lane 0's next slot divide by the C that was last sampled.

## Reset

RST_N acts at once, without a clock edge. Every lane is held at VRH with its reference switch off, SEL is low, A tracks, and OUT_EN, STROBE and LANE are low:

| RSTH_N | RSTL_N | SEL | SA | SB | SC | OUT_EN | LANE | STROBE |
|---|---|---|---|---|---|---|---|---|
| 0000 | 1111 | 0000 | 1 | 0 | 0 | 0 | 0 | 0 |

When RST_N is released in the middle of a frame, the sequence starts again from cycle 0 of lane 0 on the next rising edge, and the first frame after that reset has no STROBE. The slot that was cut off gives no result.

## Sequencer bench

verif/karis_sequencer_tb.sv runs the RTL in Icarus (`make sequencer-bench`) beside the real-number model (model/karis_model.sv), driven by the sequencer's outputs as the transistors are. The model reads verif/ideal.params, which holds ideal terms for checking the sequence, not fitted values: unity gains, no offsets, injection, lag or dark current, a straight readout (180 uA at 1.3 V, 400 uA/V) and node capacitances of 1.125 pF and 4.5375 pF, which give full scales of 0.30 uA and 1.21 uA over 1.5 us. Its comment is the last line, because the model stops reading at the first line that is not a name and a number. The bench runs 15 frames at 20 MHz with three resets, prints each failed check (at most five per check) with a count per check, and ends on `failures = N`. It exits non-zero only when it cannot run, for example when the model or its parameter file is missing.

The bench keeps its own count of frame, slot and cycle from RST_N and CLK, and samples MODE at each slot's first edge. Its checks are:

- Slot timing. One nanosecond after every rising and every falling edge, and one nanosecond after RST_N falls, every output bit is compared with the table above (or with the reset state).
- Break before make. On every change of SEL, no two bits may be high, and a rising bit fails if the old lane's bit fell in the same time step.
- One memory tracking. Just before and one nanosecond after every clock edge, exactly one of SA, SB and SC must be high.
- Sample to reset spacing. Each fall of SA, SB or SC is time-stamped, and so is each edge of any RSTH_N or RSTL_N bit. A memory that opens less than one cycle before such an edge, or on the same edge, fails. Edges caused by RST_N itself are not counted.
- Reset switches apart. At the same sample points, no lane may have RSTH_N and RSTL_N low together.
- Model share. 2 ns after the falling edge in every STROBE cycle, the model's out_share must be within 0.001 of full scale of the light of the lane that LANE names (full scale 0.30 uA narrow, 1.21 uA wide).
- Coverage. The run must check 47 strobes against the model, the 12 slots of the three first frames, three reset assertions and at least one slot in MODE 1, so a bench that stopped early cannot pass.

The stimulus changes the light and the range only in cycle 5 of lane 0, while every node is held at VRH, and moves MODE and RST_N only between clock edges. It runs frames 0 to 2 in MODE 0 on the narrow range and then changes MODE at these points:

| Frame, lane, cycle | Change | The sequencer must then |
|---|---|---|
| 3, 2, 50 | MODE to 1, inside lane 2's C window | finish lane 2's C window, run lane 3 in MODE 1 |
| 5, 1, 30 | MODE to 0 | keep lane 1 in MODE 1, run lane 2 in MODE 0 |
| 6, 1, 0 plus 5 ns | MODE to 1, just after the slot's first edge | keep lane 1 in MODE 0, run lane 2 in MODE 1 |
| 6, 2, 79 plus 20 ns | MODE to 0, 5 ns before the next slot | run lane 3 in MODE 0 |
| 8, 0, 5 | MODE to 1, wide range since frame 7 | keep lane 0 in MODE 0, run lane 1 in MODE 1 |

RST_N is then asserted in lane 1's integration (frame 8, cycle 30) for about three cycles, with MODE held at 1, so the two frames after it run lanes 1 to 3 in MODE 1 on the wide range. MODE and the range then return to 0, and later a 10 ns reset pulse with no clock edge in it falls in lane 2's output phase. Each time the outputs must take the reset state within 1 ns and the count restarts.

Every check was shown to fail on a changed copy of the RTL, run with the model and verif/ideal.params (build/seq/mut, run while C still opened at the end of cycle 57 and the release of the reference switch was not yet a counted edge): B opening one cycle late, A opening one cycle late, the release one cycle late, SEL made before break, STROBE in the first frame, STROBE enabled after the first slot instead of the first frame, STROBE one cycle early, OUT_EN one cycle late, MODE taken at once instead of once per slot, the reference switch held into cycle 58 or 59, C opening one cycle early, LANE one cycle late, and a synchronous reset. With the ideal terms the largest difference was 1.2e-14 of full scale. A lane 1 narrow capacitance 1% high failed the model check 5 times (0.79% at the largest light), and a lane 2 wide capacitance twice too large failed it at both of that lane's wide strobes (build/seq/model_sens).

The planted fault sequencer_b_opens_late (tests/faults/sequencer_b_opens_late.patch) sets B's last cycle to 42. On a patched copy the bench printed `failures = 442` (a patched copy run with `make sequencer-bench`, with C opening at the end of cycle 56), against 0 on the clean copy.

## Reset test

verif/karis_sequencer_reset_tb.sv (`make sequencer-reset`) starts the RTL as a power-up would: CLK and MODE float (Z) and RST_N is unknown (X). RST_N is asserted at 20 ns, the clock starts 200 ns later, MODE is driven to 0 at 400 ns and RST_N is released at 512 ns. After one frame MODE goes to 1, and 7.13 us later RST_N is asserted for 300 ns in lane 1's output phase, followed by 30 us more. From the assertion on, every output bit is sampled every 5 ns, off the clock edges, and each bit that is X or Z at any sample is counted once, so `unknown_outputs` runs from 0 to 19. A run with fewer than 10,000 samples stops with an error.

On a copy of the RTL with LANE left out of the reset (build/seq/reset_fault) the test printed `unknown_outputs = 2`, and with STROBE left out it printed 1.

## Flow

flow/karis_sequencer.tcl runs the kit's stock OpenROAD-flow-scripts (FLOW_HOME) on flow/config.mk and flow/karis_sequencer.sdc, in build/flow, from synthesis to the final report (`make flow`). It then reads the setup and hold slack from the final report (6_finish.rpt), the routing DRC from the router's report, the antenna count from the routing log and the unrouted nets from the final DEF. A missing report, section or count, or a line it cannot read, stops it with an error. The readers are in tcl/flow_figures.tcl, with their tests in tests/tcl/flow_figures.test.

| Setting | Value |
|---|---|
| Platform | sky130hd |
| Clock | 50 ns (20 MHz) |
| Corners | CORNERS = slow fast |
| Slow Liberty | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95 |
| Derate | 0.95 early, 1.05 late (SDC) |
| Hold margin | HOLD_SLACK_MARGIN 0.1 ns |
| Port delays | 10 ns in and out, inputs driven by buf_2 |
| Synthesis | slang front end, typical Liberty, ABC area script |
| Floorplan | CORE_UTILIZATION 30, PLACE_DENSITY 0.55 |

The run of `signoff sim signoff/karis.toml sequencer_flow --corner tt --samples 0 -j 1 --out build/seq/sim_flow` (flow folder build/flow) printed:

| Figure | Value |
|---|---|
| setup_slack_ns | 13.05 |
| hold_slack_ns | 0.28 |
| violations | 0 (routing DRC 0, antenna nets 0, unrouted nets 0) |

It took 79 s of wall time and 101 s of CPU time. The worst setup path runs from SEL's falling-edge flop to the SEL[3] output, which has half a cycle less the output delay. The worst hold path is a flop's own feedback at the fast corner. Timed again in OpenSTA with the derate removed (build/seq/derate_check.tcl), the same layout gives 13.15 ns and 0.30 ns, so the flow applies the derate. The design has 136 cells after synthesis and 1745 um² of placed cells at 40% utilization.

To check that the DRC count reads the router's report, a run cut to the router's first iteration (DETAILED_ROUTE_END_ITERATION 0, in build/flow/drc_case) left 45 violations in it, and all 45 were counted.
