# Conveyor loop compensation

## What failed

- With 0.2 pF on the cascode gate GC, the X loop crossed over at 42 to 48 MHz with 19 degrees of phase margin at zero line current (tt, scratch AC run with an ideal line load of 0.5 pF). The second pole is the X node, whose conductance is only the gm of M10 at its standing current.
- Enlarging the gate capacitor alone met 60 degrees only near 4.5 MHz, too slow for the integration ramp. A resistor in series with the capacitor (R3) added a zero and brought the crossover to 15 MHz with 90 degrees, but the conveyor_loop bench with the readout, select switch and line MIM as the load then showed a second 0 dB crossing near 130 MHz. phase_margin_deg fell to 19.8 degrees at ss_cold, with 21 degrees in the X loop and 20 degrees in the source loop at 200 to 300 uA.

## Cause

With R3 in the gate network, the gate of M10 sees a resistance at high frequency, so its source looks inductive and resonates with the line capacitance. The source loop had a hump in the same band that also crossed 0 dB, set by its 9 kOhm nulling resistor.

## Fix

- C3, about 0.2 pF directly from GC to VSS, keeps the gate impedance capacitive above the zero.
- R3 set to 3 um (about 4 kOhm) and C1 to 24 um square (about 1.2 pF).
- The source loop nulling resistor R2 shortened from 9 to 4.9 kOhm.

conveyor_loop now gives a worst phase margin of 75.0 degrees at tt, 80.1 at ss_cold and 69.8 at ff_hot, with every peak beyond three times the unity-gain frequency at least 5.7 dB below 0 dB (hf_peak_db). The bench now reports the worst margin over every downward crossing, so a second crossing fails the row.
