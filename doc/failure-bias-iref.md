# Bias reference input

## What is wrong

IREF is the drain of an lvt diode in weak inversion (W = 40 um, L = 4 um), and it sits at 0.50 V at tt, 0.55 V at ss_cold and 0.44 V at ff_hot. The bench source has 1 MOhm in parallel, so 4.4 to 5.5% of the reference never reaches the diode. The nfet mirror from the diode to the PMOS reference branch adds up to 2% more because its drain voltages differ from the diode's. UNIT delivers 9.65 uA at tt, 9.27 uA at ss_cold and 9.99 uA at ff_hot (startup bench, unit_final_ua).

The nfet mirror drains follow VDD, so UNIT also moves with supply. At ss_cold it is 9.27 uA at 1.62 V and 9.68 uA at 1.98 V (startup, ss_cold with vdd = 1.98).

## Status

Not fixed in this cut. UNIT is common to all lanes, so the error is a channel gain error and does not add spread. Two changes are open:

- An input held near 0.15 V by a local loop would cut the shunt loss below 1.5%, but it needs its own start-up path, because its amplifier would be biased from the same mirror.
- Cascodes on the nfet mirror outputs, biased from a stacked diode on IREF, would remove most of the supply dependence at the cost of about 0.1 V more on IREF.
