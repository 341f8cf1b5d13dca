# Memories: loop stability

## Cascode loop

The first memory_loop run at tt (schematic) gave 36 to 45 degrees of phase margin for the regulated-cascode loop of cell A, with its unity-gain frequency at 270 to 450 MHz. The second pole, at the memory drain, sits close to that. A cap_mim_m3_1 of 6 um by 6 um (about 75 fF) on the amplifier output (CC) brings the loop down to about 65 MHz with 78 degrees or more at every stored current.

## Sampling loop at ss_cold

With a 1 um sampling switch (lvt nfet and lvt pfet) the sampling loop passed at tt (74 degrees) but fell to 18.5 degrees at ss_cold with 28.6 uA into IN (50.6 uA in the memory transistor). The gate voltage there is about 1.0 V, where both halves of the switch are weak, and the switch resistance with the 0.55 pF hold capacitor puts a pole at the loop's crossover.

What we tried:

- A 0.5 pF cap_mim_m3_1 on IN did not help (35.9 degrees), so the pole is not set by the input node. It was removed.
- An 8 um switch with a standard-threshold pfet passed (66 degrees), but the charge it released into A's hold capacitor when opening was about 12 fC (22 mV on the gate, 6.6 uA in A). The error of A shifts NUM and DEN equally, so memory_pattern at tt read 45% of full scale.
- A 4 um lvt pair with 2 um lvt dummies, the final choice, gives 68 degrees at ss_cold, and memory_pattern at tt reads back within 0.71% of full scale.

The lvt pfet is safe here only because the terminal is parked (see failure-memories-hold-leakage.md), so its gate is at least 0.9 V above its source when open.

## Later change

With the 0.81 pF hold capacitor and the lvt memory of failure-memories-dynamic-range.md, the sampling loop crosses lower, and the switch pair went back to W 2 with half the charge. memory_loop gives 81.6 degrees at tt, 71.3 at ss_cold and 80.8 at ff_hot (`signoff sim signoff/karis.toml memory_loop --corner CORNER --schematic`).
