# Step mismatch between pixels

## Failure

The pixel-to-pixel sigma of the step is far above the specification's 6%. Eight bare pixels under the kit's tt_mm models, each counting one photon with an ideal window line at 0.19 V, gave 21.3%, 14.2% and 18.2% for seeds 1 to 3 (about 20 mV mean step, from a scratch deck that is not kept). The column's mismatch bench gives figures in the same range.

## Cause

M5 conducts only near the top of the node2 pulse. Node2 peaks near 0.9 V, vwl is 0.19 V and M5's threshold is about 0.5 V, so the step moves by about 1.35% for each millivolt of M5's gate drive. The same sensitivity applies to every threshold along the pulse path: M5 (0.42 x 0.5 um, about 11 mV of threshold sigma), MC2 through node2's peak, and M3 and M9 through the pulse width.

Quadrupling the area of one device at a time, same seeds, gave these sigmas:

| Variant | Seed 1 | Seed 2 | Seed 3 |
|---|---|---|---|
| as drawn | 21.3% | 14.2% | 18.2% |
| M5 0.84 x 1.0 um | 16.8% | 13.9% | 14.4% |
| M3 1.68 x 0.3 um | 19.0% | 11.6% | 18.1% |
| M9 0.84 x 2 um | 18.8% | 11.1% | 16.1% |
| MC2 2 x 6 um (step 85 mV) | 14.2% | 10.5% | 12.1% |

No single device dominates, so reaching 6% by area alone needs about nine times the area of every device in the pulse path, which loads node2 and the anode.

## Status

The row stays open. The fix has to raise M5's overdrive, so that the step depends less on any threshold. Two ways remain: an isolated p-well for MC2 with its body on node2 (about 0.15 V more peak), and a window low level near ground, which needs an output stage of the level buffer that reaches ground and a trim string below 0.1 V.
