# Memories: output spike at the start of the output phase

## What failed

In the frame at tt the output rose to 1.43 V (282% of full scale) at the start of each output phase and idled at 0.43 V between phases. The peak grew with the lane's value (156% at 40%, 316% at 115%).

## Cause

Between output phases the memories kept only 1 uA in each of NUM and DEN. With DEN that small, MUNIT cannot carry I_FS, and UNIT runs to the supply. When OUT_EN rose, B and C were switched onto NUM and DEN at the same moment, and the divider's tail, still driven by UNIT near VDD, gave MOUT several times its current until UNIT came back.

## Fix

- B drives NUM and C drives DEN whenever they hold, through output switches that close as the input switch opens. OUT_EN is no longer used inside the cell.
- While B or C tracks, a park source of its own bias (VBK) drives NUM or DEN with 21 uA, above the largest reference difference, so the divider never leaves its working point and the output approaches each new value from below.
- The park sources are switched from their own diode, so their drains, which go to VDD when off, do not disturb VBP and VBJ.

The output is then settled before the output phase starts. In the frame at tt (`signoff sim signoff/karis.toml frame --corner tt`, frame_wave.txt in build/memories/final/frame_tt/spec/frame/tt and tt_extremes_1) the peak within the output phase equals the final value: 78.5% for the 80% lane and 109.9% for the 115% lane. Between phases the output stays under 0.62 V (122% of full scale).
