# Divider: UNIT beyond the bias compliance at ss_cold

## What failed

With UNIT and IBD from karis_bias the whole-channel frame failed at ss_cold with 22% of full scale, while tt and ff_hot passed. The tail MT (W 2 um, L 1 um) runs in triode with the shared source s near 0.2 V, so it needed about 1.5 V on its gate (UNIT) at ss_cold. The cascoded PMOS UNIT output of karis_bias holds its current to within 1% only up to 1.41 V there (divider_transfer, unit_limit), so UNIT collapsed. The old divider_transfer fed UNIT from an ideal current source with 20 MOhm and never showed it.

Widening MT to 10 um brought UNIT down to about 0.85 V but made the frame error 30 to 180% at every corner.

## Cause

The UNIT node closes a loop through MT, s, MUNIT and the cascode MCU back onto UNIT. UNIT is the only high-impedance node in that loop and carries little capacitance (MT's gate, the bias drain and the wire), so by hand estimate the loop's unity-gain frequency sits near 100 MHz with the 2 um tail. That is already close to the poles at s (two 200 um sources) and at the MCU source. A tail five times wider moves the crossover past those poles and the loop oscillates.

A scratch transient of the divider with karis_bias and ideal input currents (not a project bench) showed it at ss_cold with the 10 um tail: UNIT swung between 0.6 and 0.8 V and the MUNIT current between 3.6 and 21 uA for the whole output phase.

While OUT_EN is low the memories keep 1 uA in NUM and in DEN. The loop then has to pass 20 uA through MT with s about UT ln 10 below r, which is a few tens of mV at best and below VSS at ff_hot. UNIT therefore rises toward the supply between output phases, and each output phase starts by pulling it back down.

## Fix

- MT is 10 um by 1 um. It sinks 20 uA at 25 mV of V_DS with its gate under 1 V at ss_cold, so UNIT stays at 0.6 to 0.75 V in the output phase at every corner.
- A 2 pF cap_mim_m3_1 (CU) from UNIT to VSS makes UNIT the dominant pole and brings the estimated crossover back to about a tenth of its uncompensated value. We have not run a loop-gain analysis.
- RR is 16 um long instead of 20 um. The lower loop sources give the output cascode MCO 72 mV over V_DSAT at 115% of full scale with DEN at 18.4 uA at ss_cold, where it had only 5 mV before (scratch operating point, the same with the 2 um tail). MT has room for this because it is now wide.

In the scratch transient the loop then settles without ringing at all three corners, and the recovery from the keep-alive state takes 120 to 270 ns.

## Results

divider_transfer now takes UNIT and IBD from karis_bias and gives its errors in percent of the current MUNIT carries, as the frame does. It also reports the UNIT and IBD margins to the bias compliance (1% current loss) and the smallest V_DS over V_DSAT of the two loop stacks.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| max_error_pct | 2.41 | 1.99 | 2.97 |
| error_5pct_pct | 0.47 | 0.30 | 0.68 |
| settle_ns | 350 | 412 | 343 |
| settle_cold_ns | 1079 | 1210 | 797 |
| unit_margin_mv | 863 | 667 | 1053 |
| ibd_margin_mv | 471 | 205 | 745 |
| headroom_mv | 126 | 75 | 109 |

The runs are build/signoff/divfix_dt_c_tt, divfix_dt_c_ss_cold and divfix_dt_c_ff_hot.

The whole channel meets the frame and linearity rows at every corner with the real bias (runs divfix_c_<corner> and divfix_lin_b_<corner> under build/signoff/):

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| frame.error_pct | 3.04 | 2.00 | 1.81 |
| frame.error_pct, extremes=1 | 3.03 | 1.75 | 2.13 |
| linearity.inl_pct | 0.97 | 0.89 | 0.47 |

With the same benches and cells, the old divider (2 um tail, RR 20 um, no CU) gave inl_pct = 1.37 at tt in a scratch copy of the divfix_lin_b_tt run.

## Left open

- UNIT still goes to the supply while OUT_EN is low (about 1.7 V at tt, 1.46 V at ss_cold and 1.94 V at ff_hot in the scratch transient). The recovery fits in the output phase, but it adds to the settling.
- settle_ns is over its 300 ns budget at every corner. The keep-alive state holds OUT near full scale, and the 50 kOhm and 1 pF load alone takes about 300 ns to fall from there to within 0.25% of a 5% output.
