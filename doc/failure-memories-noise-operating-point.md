# Memories: noise bench on a false operating point

## What failed

At ff, 1.98 V, -20 C with resistors and capacitors high, the noise bench's output operating point came out of gmin stepping with the divider nearly off: 0.4 nA of output current against 10 uA of full scale, in an operating point of the bench's deck at that corner. The dynamic range printed from it meant nothing.

## Cause

The output configuration tracked with B and C while they drove NUM and DEN, and held A. A held gate has no DC path, so its voltage came from leakage alone. At that crossing A's gate settled at 0.99 V, A sank 97 uA, IN fell to 0.19 V and B and C turned off.

## Fix

- In the output configuration all three cells track, so every gate has a DC path, and the two park sources drive NUM and DEN with equal currents, which puts the divider at full scale. B and C still hold in the tracking configuration, but their input switches keep them off IN.
- The bench starts from nodesets of the working point at tt.
- Every operating point is checked before any figure is printed: the full-scale current within 10% of 10 uA, A's gate within 10 mV of IN, Z at the reset level between 5 and 45 uA, the full-scale difference between 8 and 25 uA, and the output within 10% of full scale in the output configuration. If a check fails, the bench prints the count and the last failed check, and no dr_db.

The same crossing then gives dr_db = 51.27 on the working point (`signoff sim` of a scratch configuration that adds the corner ff_cold to signoff/karis.toml, `noise --corner ff_cold --schematic`). A copy of the bench with the output check made impossible printed no dr_db, as it should. memory_pattern, memory_loop and memory_track check their own operating points the same way.
