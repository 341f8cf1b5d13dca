# Divider layout: tail source fed through the substrate

## What failed

The first drawing of karis_divider matched in netgen, but the sign-off's LVS check failed with "the device at (56.32, 0) reaches the rest of its net only through the well or substrate", and both DRC decks found metal1 width and spacing errors and mcon spacing errors at the lower left corner of the resistor guard ring.

## Cause

- The source of the tail MT was wired on metal2 to the guard ring of the bias resistors, and the ring was meant to reach the bottom tap row on metal1. That metal1 jumper started at the end of the tap's diffusion, 0.2 um past the end of its metal1, so the ring and the tail source formed a net of their own. Magic joins it to VSS through the substrate, so netgen saw a match.
- The resistor generator was asked for contacts on two sides of its ring (viagl and viagb). Where the two rows of mcon meet at the corner they are closer than 0.19 um, and the jumper added metal1 notches there.

## Fix

- The tail source drops straight to the bottom tap row on metal3, with a via stack at each end.
- The ring was first kept with contacts on one side only. It went away when RB and RR became straight bars without rings (failure-divider-layout-resistor.md).

`signoff run signoff/karis_divider.toml --only drc,lvs` then passes: no DRC violation in either deck, and 13 devices and 7 ports match.
