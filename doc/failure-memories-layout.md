# Memories layout: shorts between risers in the first drawing

## What failed

The first complete drawing of karis_memories was DRC clean in Magic but did not match its schematic. `signoff extract signoff/karis_memories.toml karis_memories` reported NUM joined to con_b (and DEN to con_c), VBP joined to j_c, and a net holding the top plate of CVBJ, the VBJ end of RVBJ and the gates of conn_c. Once these were mended, `signoff run signoff/karis_memories.toml --only drc,lvs` failed KLayout's capm.2b_a (bottom plate of a cascode MIM 1.0 um from a metal3 riser) and the minimum areas of metal1 and metal3.

## Cause

- In the transmission gates of B and C the output tap of MNO (metal2 at y + 11.0) overlapped the con bus of MNI (metal2 at the MNI gate contact, y + 10.7), so each output was tied to its own con.
- The j_c riser from the J row came up at x = 134.5, on the VBP riser of the bias mirror.
- The gate riser of MSKden stood at the VBJ end of RVBJ once MSK grew to W = 4 um, L = 0.5 um in the schematic.
- CC sat over the output riser and 0.94 um from the conn riser, inside the 1.2 um that a MIM bottom plate needs from other metal3.
- Via stacks that stand alone on metal3, and the contact of the first finger of MNS (joined to the second by a poly strap), are under the minimum areas.

## Fix

- The output tap of MNO moved to y + 11.6, clear of the con bus.
- The j_c riser moved to x = 141, the MSK gate risers to the left of each switch, and RVBJ 1.8 um to the right.
- CC moved to x + 13.9, y + 13.2, 1.4 um above the output riser and 1.4 um from the conn riser.
- Every lone stack gets a 0.6 um metal3 square, and the unused MNS contact a 0.4 um metal1 pad.

`signoff run signoff/karis_memories.toml --only drc,lvs` then passes both DRC decks, and LVS matches.
