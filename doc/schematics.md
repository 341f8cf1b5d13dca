# Leaf schematics

The five leaf cells are xschem sheets in xschem/, drawn with the kit's symbols and netlisted by `make netlist` into build/xschem. Each sheet is wired in signal-flow order, after the open SKY130 analog IPs that we take as models (the sample-and-hold and the bias generator). Inputs enter at the left, outputs leave at the right, and every branch is a column with VDD at the top and VSS at the bottom. A sheet with more than one function is split into bands, each with its own rails and a title in capitals.

| Sheet | Bands, top to bottom |
|---|---|
| karis_bias | mirror bias (IREF diode, cascoded PG/PC generator, five output mirrors), VY replica |
| karis_lane | reset, node and readout (VRL pair, reset switch and dummy, base and range MIMs, readout and select), gate drivers (one inverter chain per control pin) |
| karis_divider | one band: bias diode, translinear loop, cascodes and tail, output mirror |
| karis_conveyor | X loop and regulated cascode (folded-cascode amplifier, compensation, M10 with its X sink), source loop and Z copy (source amplifier, Miller branch, ten source units, Z unit and sink) |
| karis_memories | bias, then memory cell and phase driver for A, B and C in turn, then NUM and DEN parking |

## Drawing rules

- Devices are joined by wires. Net labels stand only for ports, for bias lines (PG, PC, BN, PT, IBC, GP, VBP, VCP, VBJ, VBK, IBD) and for phase lines (the switch gates and the driver nodes).
- A mirror's output columns take their gate lines as labels, because a gate bus drawn through a row of devices would run over their body pins.
- A pin that lies inside a wire is connected by xschem, not only a pin at a wire end. We therefore never run a wire along a drain-source axis past a body pin, and every device pin meets a wire at the wire's end.
- Bodies on a rail are wired to that rail on the right of the device. A body that would have to cross a signal takes a VDD or VSS label on a short stub.
- Transmission-gate halves and switches whose drain must face the node above use the vertically mirrored symbol (rotation 2, flip 1), so the gate stays on the left.
- Internal nodes keep their names through one wire label each (lab_wire) on the drawn wire. The benches probe these nodes by name (xdut.g_a, xbias.pg, for example), and the label names the wire without standing in for it.
- The comment that gives a device's size reason sits beside it as a text object. Every device and property line is a single line in the file, so a patch can change one of them.

## Checking a redraw

`make schematic-compare OLD=<rev>` (OLD defaults to HEAD) netlists the sheets of the work tree, builds netlists from the sheets of revision OLD in build/sch/compare, and compares each cell in Netgen twice. The first pass uses the kit's setup. The second keeps every property and turns parallel merging off, because the kit's setup ignores nf, mult and the junction areas. On a copy of the bias netlist with one ad and two nf values changed, the kit's setup still reports a unique match, while the second pass reports property errors. The target also requires the same port order, since karis_channel instantiates the leaves by position. It fails on any mismatch, and `make schematic-compare OLD=e687d02` fails on karis_memories as it should (CDb at 5 um there, 3 um now).

The layout check is unchanged. `signoff extract signoff/karis_X.toml karis_X` extracts the drawn cell in Magic and matches it against the schematic.

## Comparison of the redrawn sheets

The redrawn sheets were compared with those of revision dbbdece, which still hold the label-only drawings, by `make schematic-compare`. The netlists written from the redrawn sheets are also byte-for-byte the same as those of the old sheets (`diff` of build/xschem against copies saved before the redraw). `signoff extract` was then run on each cell against its unchanged layout.

| Cell | Devices | Kit setup | All properties | Port order | Layout (signoff extract) |
|---|---|---|---|---|---|
| karis_bias | 21 | unique match, no property errors | unique match, no property errors | same | Circuits match uniquely |
| karis_lane | 32 | unique match, no property errors | unique match, no property errors | same | Circuits match uniquely |
| karis_divider | 13 | unique match, no property errors | unique match, no property errors | same | Circuits match uniquely |
| karis_conveyor | 37 | unique match, no property errors | unique match, no property errors | same | Circuits match uniquely |
| karis_memories | 132 | unique match, no property errors | unique match, no property errors | same | Circuits match uniquely |

To read a sheet without the GUI, xschem prints it as SVG in batch (`xschem print svg FILE W H X1 Y1 X2 Y2` through `--command`). The renders are not committed.
