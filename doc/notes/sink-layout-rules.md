# Rules met drawing the sink pair

## Failure

The first Magic script of the sink pair left three kinds of DRC error and one extraction fault:

| Error | Where |
|---|---|
| li.5, local interconnect overlap of a contact below 0.08 um in one direction | dummy drain and gate contacts, and the ref_out drains, where the li strip left the contact on one side only |
| licon.9 with psdm.5a, poly contact to P-tap below 0.235 um | dummy gate contacts, first placed 0.19 um from the substrate ties |
| GDS with no cell named column_sink | `save build/layout/column_sink` renamed the cell to its path |

## Fix

The li.5 overlap must lie on both sides in the same direction, so every drain contact now has a pad 0.08 um wider than the contact on the left and right, and the strips run through it. The substrate ties sit 0.24 um from the dummy gate contacts. The script changes into build/layout before `save` and `gds write`, so the cell keeps its name.
