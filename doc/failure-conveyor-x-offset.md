# Conveyor X offset

## What failed

With a plain five-transistor loop amplifier (lvt input pair at L = 1 um, pfet_01v8 mirror load), X settled 8 to 9 mV below Y at tt and 11 to 13 mV below at ss_cold, over the whole line current range.

## Cause

The output side of the amplifier sits at GC, one lvt Vgs above X (1.2 to 1.4 V), while the diode side sits one PMOS Vsg below VDD (0.46 V at ss_cold). The two input devices therefore see drain voltages up to 1 V apart, and DIBL at L = 1 um shifts the balance point by several mV. The mirror load adds a smaller share through its own V_SD mismatch.

## Fix

- Input pair lengthened to L = 2 um and the load moved to pfet_01v8_lvt at L = 4 um.
- Two lvt cascodes (M26, M27) with their gates on IBC hold both input drains at the same voltage.

x_error_mv, the worst |X - Y| from 0 to 300 uA at both Z levels, is now 0.37 mV at tt, 2.17 mV at ss_cold and 1.04 mV at ff_hot, and X moves by at most 0.50 mV between 100 and 260 uA (conveyor_headroom, three corners). The failing figures came from scratch operating-point sweeps, which are not kept.
