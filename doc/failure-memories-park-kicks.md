# Memories: offsets from parked terminals and park switching

## What failed

With the J gates filtered (failure-memories-dynamic-range.md), memory_pattern at ss_cold read back 5% of full scale, and the plateau read-back of memory_track was 0.3 to 0.45 uA low at every level.

## Cause

Two events moved the J bias while the cells sampled:

- A parked cell carrying 16 uA could not push it through the park switch and diode at ss_cold. Its terminal rose to 1.54 V, its J cascode and J went into triode, and the change of J's gate charge stepped VBJ by 3 mV. Through the filter that step decayed over a microsecond, and 3 mV on VBJ is 0.45 uA of J.
- The 8 uA park sources on NUM and DEN were switched off, and their drains went to VDD. In triode their gate capacitance took about 0.1 pC from VBP, which reached VBJ the same way.

## Fix

- The park switches and diodes of B and C are gone. A holding cell drives NUM or DEN (failure-memories-output-phase.md), so every terminal stays between 0.44 and 1.1 V.
- The park sources run from their own diode (MBP1, VBK), so nothing that switches shares a gate line with J.

memory_track then reads back the early-ramp levels within 75 nA at every corner.
