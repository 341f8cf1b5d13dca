# Conveyor source loop headroom

## What failed

The first cut built the PMOS source (M15 to M24) and the Z copy (M25) from pfet_01v8 at L = 0.5 um, and the source loop amplifier compared D with IBC through an nfet_01v8 pair on pfet_01v8 loads. At ss_cold with 306 uA in the source the gate GP sat at 0.43 V, because the pfet_01v8 threshold there is close to 1 V. The amplifier tail was at 0.35 V, so the output device M12 had 0.08 V across it and the diode-side input M11 only 0.02 V. Both were in triode and D settled 57 mV above its reference.

Moving the source to pfet_01v8_lvt at L = 0.5 um fixed ss_cold and broke ff_hot. With 20 uA of standing current GP rose to 1.90 V, 0.08 V from the rail. The reference on IBC, which is an nfet Vgs plus a resistor drop, fell to 0.76 V at ff_hot, so D - X was 0.07 V and M10 left saturation.

## Cause

The window for D is bounded by M10 below and by the source and the amplifier output above, and the two ends move in opposite directions over the corners. A pfet_01v8 gate cannot go low enough at ss_cold, and a short lvt source runs too close to VDD at ff_hot with little current.

## Fix

- Source and Z copy in pfet_01v8_lvt at L = 2 um (W = 24 um per unit), which keeps GP between 0.70 V (ss_cold, 306 uA) and 0.30 V below VDD (ff_hot, no line current).
- Loop amplifier loads M13 and M14 in pfet_01v8_lvt, so their diode node clears the tail at ss_cold.
- R1 lengthened to 42 um, which puts the reference at 1.10 V at ss_cold and 0.92 V at ff_hot.

The conveyor_headroom bench now shows every conveyor device at least 91 mV above V_DSAT at 286 uA, with GC at least 225 mV and GP at least 301 mV from either rail (runs at tt, ss_cold and ff_hot). The failing states were seen in scratch operating-point sweeps with an ideal line current, which are not kept.

## Side effect

L = 2 um also sets the Z output resistance. The Z current at 260 uA of line current is 1.4 to 3.2% high with Z at 0.5 V and 0.9 to 1.3% low with Z at 1.1 V (conveyor_headroom, z_error_z05_pct and z_error_z11_pct, three corners). At L = 0.5 um the error was 9% at ss_cold. A Z cascode would remove most of it but does not fit 0.52 V of headroom at ss_cold with Z at 1.1 V, so the memories must hold their input node steady between samples.
