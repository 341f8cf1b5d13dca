# Memories: held currents lost at ff_hot

## What failed

The first cut used pfet_01v8_lvt halves in every transmission gate, and a held cell that was neither tracking nor driving its output left its terminal floating. In memory_pattern at ff_hot (schematic) cell B lost most of its stored difference before the output phase: 2.2 uA was read back for 18.4 uA written, and the worst error was 101% of full scale. The same bench passed at tt with 1.8%.

## Cause

A held terminal carries J less the memory current and has nowhere to send it, so it runs to a rail within a few hundred ns. With the terminal at VDD the lvt pfet of the sampling switch sits at Vsg = 0, and at 105 C in the fast corner its channel leaks nA into the hold capacitor. With a low terminal the lvt nfet leaks the other way. B floats for 1.8 us (cycles 42 to 59) before the output phase, so it is hit hardest. A later trial with a standard-threshold pfet in the sampling switch still lost 17% of B, from drain-induced leakage of the lvt nfet with 1.4 V across it.

## Fix

- Each of B and C has a park switch (nfet_01v8_lvt) to its own diode-connected nfet, closed whenever the cell neither tracks nor drives. The terminal then stays within a few hundred mV of the hold gate, and both halves of the sampling switch see a reverse gate drive when open.
- The input switches, output switches and keep-alive switches use standard-threshold pfets, because their nodes can still sit near VDD when open.
- The sampling switch keeps its lvt pair, since the parked terminal keeps the open pfet's gate 0.9 V or more above its source.

With the final design memory_pattern at ff_hot gives pattern_error_pct = 0.95.

## Note for the top level

A parked cell whose stored difference is negative (zero input, reset pedestal) sinks current that the park diode can't supply, so its terminal still falls to VSS and its cascode loop saturates until the output phase. The stored value is unaffected because the hold gate sees the disturbance only through capacitive coupling that reverses when the terminal returns.

## Later change

The park switches and diodes were removed when B and C began to drive NUM and DEN whenever they hold (failure-memories-output-phase.md, failure-memories-park-kicks.md). Their terminals now sit at the divider input, 0.44 to 0.92 V, which gives the open switch halves the same reverse drive.
