# KARIS datasheet

KARIS is a four-lane optical power monitor channel on SKY130, designed at transistor level. Each lane integrates its monitor photodiode's current on a capacitive node that drives a minimum-length nfet_01v8 readout in velocity saturation. The readout current is sampled at the 1.5 V reset level, after 1.5 us of integration and at the 1.1 V reference level, and one shared conveyor, memory bank and divider give

    I_OUT = I_FS (I_rst - I_ph) / (I_rst - I_ref)

so the readout's gain and offset cancel and every lane shares the same conveyor, memory and divider errors. The output is a current into the monitor ADC's input, with a copy of I_FS on its own pin for the ADC's reference. There is no trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VRH | input | reset level, 1.5 V, also the bias block's replica level |
| VRL | input | reference level, 1.1 V |
| IREF | input | reference current, 10 uA into the pin |
| WIDE | input | range: low narrow, high wide (range capacitor on every node) |
| PD0 to PD3 | input | photodiode cathodes (anode to VSS) |
| RSTH_N0 to RSTH_N3 | input | low: the lane's node is held at VRH |
| RSTL_N0 to RSTL_N3 | input | low: the lane's node is taken to VRL |
| SEL0 to SEL3 | input | the lane's readout on the shared line |
| SA, SB, SC | input | memory A, B or C tracks while high |
| OUT_EN | input | kept for the sequencer's interface; the memories drive the divider whenever they hold |
| OUT | output | I_OUT into the ADC input (the benches load it with 50 kOhm and 1 pF) |
| FS | output | copy of I_FS, about 10 uA, into the ADC reference (same load) |

The sequencer (rtl/karis_sequencer.sv, synthesised on sky130_fd_sc_hd) drives every control input from CLK, RST_N and MODE, and gives LANE[1:0] and STROBE to the ADC.

| Sequencer pin | Direction | Description |
|---|---|---|
| CLK | input | 20 MHz |
| RST_N | input | asynchronous reset, low active |
| MODE | input | 0: triple sampling; 1: offset subtraction alone (C sampled in lane 0's slot only) |
| RSTH_N[3:0], RSTL_N[3:0], SEL[3:0], SA, SB, SC, OUT_EN | output | to the channel |
| LANE[1:0] | output | the lane whose result is on OUT |
| STROBE | output | high in the last cycle of each output phase, from the second frame after reset |

## Timing

A frame is 16 us, one 4 us slot (80 cycles of 50 ns) for each lane in turn. Between its slots a lane is held at VRH. One slot, cycles from its start (a high level is drawn as `-`):

```
cycle          0         10        20        30        40        50        60        70
SEL[n]         --------------------------------------------------------------------------------
RSTH_N[n]      ____________-----------------------------------------------_____________________
RSTL_N[n]      -------------------------------------------_______________----------------------
SA             -----------_______________________________________________----------------------
SB             ___________-------------------------------______________________________________
SC             __________________________________________----------------______________________
OUT_EN         ____________________________________________________________--------------------
STROBE         _______________________________________________________________________________-
```

- SEL of the new lane rises half a cycle after the old lane's SEL falls, so two readouts never share the line.
- A samples I_rst with the lane at VRH and opens at the end of cycle 10. The reset switch opens at cycle 12, and B opens 30 cycles (1.5 us) later, so a delay common to both edges cancels.
- C samples I_ref with the lane at VRL and opens at the end of cycle 57, one cycle before the lane is reset again.
- The ADC samples OUT at STROBE, at the end of the 1 us output phase.

The first frame after reset carries a start-up error (0.2% to 0.55% of full scale in the first cut), so STROBE stays low through it and the benches read the second frame. With MODE = 1, C tracks only in lane 0's slot and every lane is divided by lane 0's reference; this mode shows the spread of offset subtraction alone and is not meant for operation.

WIDE is a static pin. Every run here holds it through the whole run; a change in the middle of a frame was not simulated, so the frame in which it changes should be discarded.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 105 | C |
| VRH, VRL (20 Ohm source, decoupled) | | 1.5, 1.1 | | V |
| IREF | | 10 | | uA |
| Photodiode capacitance | | 0.2 | | pF |
| Full-scale photocurrent over 1.5 us, narrow / wide | | 0.30 / 1.21 | | uA |
| Input without clipping | 0 | | 115 | % of full scale |
| CLK | | 20 | | MHz |

## Performance

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Each cell gives the figure with every block from its schematic (sch), then the sign-off figure with the blocks from their extractions (ext). Rows named by the specification are binding; the others are rows of our own. Dynamic range is an estimate from .noise, since ngspice has no periodic noise analysis.

<!-- BEGIN results: generated by make docs, do not edit -->
<!-- END results -->

Rows that are not met stay in signoff/pending with their best figure and the attempts made on them.

## Area

<!-- BEGIN areas: generated by make docs, do not edit -->
<!-- END areas -->

## Curves

<!-- BEGIN curves: generated by make docs, do not edit -->
<!-- END curves -->
