# Memories: output spike at the start of the output phase

## What failed

In the frame at tt the output rose to 1.43 V (282% of full scale) at the start of each output phase and idled at 0.43 V between phases. The peak grew with the lane's value (156% at 40%, 316% at 115%).

## Cause

Between output phases the memories kept only 1 uA in each of NUM and DEN. With DEN that small, MUNIT cannot carry I_FS, and UNIT runs to the supply. When OUT_EN rose, B and C were switched onto NUM and DEN at the same moment, and the divider's tail, still driven by UNIT near VDD, gave MOUT several times its current until UNIT came back. A scratch bench of the memories with the divider, the bias and the load showed UNIT at 1.70 V before the phase and still at 0.93 V when the output peaked at 1.57 V, 30 ns into it.

## Fix

- B drives NUM and C drives DEN whenever they hold, through output switches that close as the input switch opens. OUT_EN is no longer used inside the cell.
- While B or C tracks, a park source of its own bias (VBK) drives NUM or DEN with 21 uA, above the largest reference difference, so the divider never leaves its working point and the output approaches each new value from below.
- The park sources are switched from their own diode, so their drains, which go to VDD when off, do not disturb VBP and VBJ.

The output is then settled before the output phase starts. In the frame (`signoff sim signoff/karis.toml frame --corner CORNER --schematic`) the output never rises above its final value within the output phase, at any corner and in either pattern. At tt the 80% lane reads 82.3% and the 115% lane 115.0% of full scale. Between phases the output stays under 0.65 V at tt and 0.70 V at ff_hot.
