# Real-number model

model/karis_model.sv is a real-number SystemVerilog model of the channel. It sits under the sequencer's outputs exactly where the transistors do and samples on the same edges: A when SA falls, B when SB falls, C when SC falls, and it drives `out_share = I_OUT / I_FS` while OUT_EN is high (0 otherwise). MODE 1 needs nothing of its own, since C simply keeps lane 0's value when SC does not fall in a slot. Icarus (`iverilog -g2012`) runs it, and `make lint` runs Verilator's lint on it.

Its parameters are fitted from short block runs at the same corner by the model bench, and read from a file of `name value` lines (module parameter PARAMETERS). A file that cannot be opened, or one that lacks any parameter, stops the model with `$fatal`. tests/cases/model_ideal.params is an ideal set, with which the output equals the light over full scale.

## Equations

Lane k, with photocurrent I and dark current I_d, on the range that WIDE selects:

- held at VRH (RSTH_N low): V = V_RH,k − (I + I_d) R_rst,k
- released (RSTH_N rises at t_r): V = V_RH,k − (I + I_d) R_rst,k + ΔV_rel,k − (I + I_d)(t − t_r) / C_k
- held at VRL (RSTL_N low): V = V_RL,k − (I + I_d) R_ref,k, and the node floats from there when the switch opens

A change of light while the node floats starts a new piece of the ramp.

The selected readouts' line current is I_k(V) = Σ c_k,n (V − 1.3 V)^n, n = 0 to 4, and the conveyor gives Z = g_Z Σ I_k + o_Z (Z = X/N).

- A, at SA falling: A = Z + δ_A
- B, at SB falling: d = A − Z + τ(d) dZ/dt, with τ(d) = τ_0 + τ_1 d + τ_2 d², and NUM = g_B d + β_B d² + o_B + i_B + s_B d
- C, at SC falling: d = A − Z, and DEN = g_C d + o_C + i_C + s_C d
- divider: x = NUM/DEN and I_OUT = I_UNIT (G x^p + b x (1 − x)) for x > 0, else 0
- out_share = I_OUT / I_FS

dZ/dt is the readout's slope at the node voltage times the node's ramp. A negative τ means that B keeps a later value than its SB edge.

## Block runs

Every run goes through signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the drawn cells' extractions), writes `name value` samples, and is fitted by tcl/model_fit.tcl. Times are CPU seconds at tt.

| Deck | What it runs | Gives | s |
|---|---|---|---|
| benches/model_readout.spice | each lane's node swept from 1.0 to 1.52 V by a source, line held by the conveyor and bias, Z into 0.82 V, the level at which A samples | readout polynomial of each lane, conveyor gain and offset, VY | 4 |
| benches/model_lane.spice | four lanes on each range, each with its own 20 Ohm levels, through a dark and a lit slot with the sequencer's timing | V_RH, ΔV_rel, C, I_d, R_rst, V_RL, R_ref of each lane and range | 21 |
| benches/model_memory.spice | the memories fed by the conveyor (a source standing for the readout on the line), phases from the sequencer in d_cosim through its kit buffers, NUM and DEN into the divider; five stored differences from 5% to 115%, each by a ramp that passes it as SB falls and by a plateau | A's injection; B's and C's gain, offset and injection; B's bow; B's lag against the stored difference | 102 |
| benches/model_divider.spice | bias and divider at the DEN that C delivers, NUM from 0 to 120% of it, OUT and FS into their loads | divider gain, exponent and bow, I_UNIT, I_FS | 2 |

Notes on the fits:

- Each cell's charge injection is its gate step at the opening over the tracked gate's slope against the stored value. What the read-back keeps beyond that is the cell's static gain and offset. Since the conveyor feeds the memories, its output conductance at the memories' own input voltages lands in B's and C's gains and offsets. A has no J, so IN sits within 0.02 V of A's level while B tracks at zero input and up to 0.25 V lower while B tracks full scale or C tracks. An earlier fit with an ideal current source in front read 1% of full scale above the transistors at 5% input.
- B's lag is the ramp against the plateau, taken back through B's transfer, over the ramp's slope, and fitted as lag times slope. It is counted from the time SB reaches the memories (3.0 ns after the clock edge at tt, measured in the same run), as the lanes' release is counted from the time their controls arrive. Counted from the clock edge, the model integrated 3 ns too long and read about 0.2% of the swing high.
- The divider's output follows x^p with p a little below 1, because its two pairs sit on different source potentials. The fit searches p and fits G and b for each p, over NUM from 0.2% to 120% of DEN.

## Parameters at tt

From the model bench of the `.ci/run` of commit 6b2733b (build/signoff/karis/spec/model/tt/model.params of that run). At mismatch sample 0 the four lanes' own parameters are equal, so lane 0 stands for all.

| Parameter | Name in the file | Block run | tt |
|---|---|---|---|
| V_RH, narrow and wide | laneK_RANGE_reset_level | model_lane | 1.5 V |
| ΔV_rel, narrow / wide | laneK_RANGE_release_step | model_lane | 0.248 / 0.107 mV |
| C, narrow / wide | laneK_RANGE_capacitance | model_lane | 1.1833 / 4.7419 pF |
| I_d, narrow / wide | laneK_RANGE_dark_current | model_lane | 2.4 / 3.3 pA |
| R_rst, narrow / wide | laneK_RANGE_reset_resistance | model_lane | 1353 / 1353 Ohm |
| V_RL, narrow / wide | laneK_RANGE_reference_level | model_lane | 1.100003 / 1.100013 V |
| R_ref, narrow / wide | laneK_RANGE_reference_resistance | model_lane | 1313 / 1314 Ohm |
| c_0 to c_4 about 1.3 V | laneK_readout_c0 to c4 | model_readout | 170.85 uA, 416.66 uA/V, 41.88 uA/V², −166.84 uA/V³, 172.56 uA/V⁴ |
| g_Z, o_Z | conveyor_gain, conveyor_offset | model_readout | 0.100572, −0.082 uA |
| δ_A | memory_a_injection | model_memory | +0.071 uA |
| g_B, β_B, o_B | memory_b_gain, memory_b_bow, memory_b_offset | model_memory | 0.98267, 389 /A, −0.002 uA |
| i_B, s_B | memory_b_injection, memory_b_injection_slope | model_memory | −0.073 uA, −0.0016 |
| τ_0, τ_1, τ_2 | memory_b_lag, memory_b_lag_slope, memory_b_lag_curvature | model_memory | −11.35 ns, −0.218 ns/uA, 0.0267 ns/uA² |
| g_C, o_C | memory_c_gain, memory_c_offset | model_memory | 0.99570, −0.124 uA |
| i_C, s_C | memory_c_injection, memory_c_injection_slope | model_memory | +0.134 uA, −0.0116 |
| G, p, b | divider_gain, divider_exponent, divider_bow | model_divider | 1.01185, 0.97125, −0.00961 |
| I_UNIT, I_FS | divider_unit_current, divider_full_scale_current | model_divider | 10.1803 uA, 10.1807 uA |

The readout polynomial leaves 0.028% of the readout swing over 1.0 to 1.52 V, B's quadratic read-back 4 nA (0.03% of full scale), C's line 10 nA, B's lag fit 3 nA, and the divider fit 0.04% of UNIT (model_report.txt of the same run).

## The model bench

The bench "model" of signoff/karis.toml is `tclsh tcl/model_bench.tcl`. It runs the four block decks, fits and writes model.params, compiles the model under rtl/karis_sequencer.sv with model/karis_model_tb.sv, and plays the eight levels of the linearity bench (5% plus 12.857% steps) on both ranges, then 64 levels from 5% to 95% on each range. It then runs the transistors, benches/model_channel.spice: the channel's flat extraction with the sequencer in d_cosim, a warm-up frame, two frames of narrow levels and two of wide levels (WIDE switches while every lane is held at VRH). Everything is in its $SIGNOFF_DIR, with model_report.txt giving each slot's model and transistor outputs. With `transistors = 0` (SIGNOFF_TRANSISTORS=0) it leaves the whole-channel run out.

| Figure | What it is | tt | Row |
|---|---|---|---|
| max_error_pct | worst \|model − transistors\| at the 16 levels | 0.122 | model_agreement, at most 0.5 |
| narrow_error_pct, wide_error_pct | the same per range | 0.122, 0.088 | |
| inl_pct | the model's INL at 64 levels, wide range, best-fit line | 0.986 | model_inl, at most 1.5 |
| narrow_inl_pct | the same on the narrow range | 0.966 | |
| error_pct | worst \|out_share − node ratio\| at the 64 levels of both ranges, the node ratio from the model's own nodes at A, B and C | 2.89 | model_function, at most 5 |
| offset_pct | offset of the narrow range's best-fit line | +1.13 | |

These figures are from the model bench of the `.ci/run` of commit 6b2733b. There the whole-channel deck took 408 s and the block runs 335 s (model_report.txt), with more runs than cores beside them. An earlier run of both of the bench's points (`signoff sim signoff/karis.toml model --corner tt --samples 0 -j 1 --out build/model/sim_tt`, before the memories' lower drain) took 7 min 55 s of CPU.

In that run the model reads above the transistors by up to 0.12% between 18% and 31% and below them by 0.05% at 95%. At the 8 wide levels the transistors' own INL is 0.79% and the model's 0.84%, and the offsets of those 8-level lines are +1.04% and +1.13% (best-fit lines through the levels of model_report.txt).

The planted fault divider_output_mirror_length (tests/faults/divider_output_mirror_length.patch) draws the divider's output mirror device MPO1 at L = 3 um against its diode's 4 um. On a patched copy before the memories' lower drain (build/model/faultcopy, `make netlist layout pex` then the bench at `transistors = 0`) the divider's fitted gain went from 1.012 to 1.376, and model_function read 34.8% against its 5% limit, while model_inl stayed at 1.03%. The sign-off's fault run in the `.ci/run` of commit 6b2733b read model_function 35.7%.

## Limits of the model

- Near zero input the memories' read-back leaves the quadratic that the model fits, and B's compliance at a low NUM is not in the model, so its output below about 2% of full scale is not a figure to hold it to.
- In the records with A's J held off (make model-linearity on commit 6b2733b's design), the model's best-fit offset over 5 to 95% is +1.13 to +1.18% at tt, +0.72 to +0.74% at ss_cold and +1.08 to +1.17% at ff_hot. The model is held to the transistors at tt only. At ff_hot the transistors' linearity bench gives +0.57% over 0 to 100% on the wide range (the `.ci/run` of commit 6b2733b), a different set of levels, and the two were not compared level by level.
- C's read-back is fitted over ±3% around the channel's DEN, so a corner or a sample whose DEN moves further is extrapolated.
- The reference switch's own release step is not in the model. C opens one cycle before that switch does, so it does not reach C.
- Each lane's readout and its node come from different instances in their decks. Under mismatch each term takes its own draw, which has the right spread but not the correlations of one drawn lane.

## Records

The make targets below are too long for CI. Each fits the parameters through the model bench without its whole-channel run, then tcl/model_records.tcl runs the model alone and writes doc/model/. Every result file names the command, the run folders and the target that made it.

| Target | Result | Runs |
|---|---|---|
| make model-linearity | doc/model/linearity.md, doc/model/linearity.csv: 64 levels on both ranges at tt, ss_cold and ff_hot | build/model/records/fit_tt, fit_ss_cold, fit_ff_hot |
| make model-transfer | doc/model/transfer.csv: output and node ratio from 0 to 115% of full scale in 5% steps, both ranges, three corners | the same fits |
| make model-spread | doc/model/spread.md, doc/model/spread.csv: lane spread at 80% over 16 mismatch samples, MODE 0 and MODE 1, both ranges | build/model/records/spread |
