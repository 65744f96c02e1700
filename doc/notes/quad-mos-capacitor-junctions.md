# Junctions of the MOS capacitors in the extracted quad

## Failure

In the drawing of the third pixel with two MOS capacitors, MC16 on the bucket and MC17 on fill, the extracted step came within 1% of the schematic's at tt, although the wiring on fill alone took about 12% of it.

## Cause

Magic writes the whole diffusion of a net on the source of a device whose source and drain are both on that net, and every other device on the net keeps its own area as well. MC16 carried 2.04 um2 and 15.8 um of junction on the bucket instead of its own 0.3 um2 and 2.6 um, which added charge to every count. MC17 carried 0.80 um2 and 8.4 um on fill instead of 0.13 um2 and 1.4 um, which took some away. The two errors nearly cancelled. MC2 gets the same treatment on node2, which does no harm, because its body is node2 as well.

## Fix

The bucket capacitor is now a MIM, C16 (W = L = 1.5 um). Its top plate is capm and metal4, so it adds no diffusion to the bucket, and every device on the bucket keeps its own junction in the extracted quad: 1.2 um2 on M5's drain and 0.24 um2 on M14's source.

MC17 is still a MOS capacitor (W = 0.42 um, L = 0.5 um, gate on vrst) with its source and drain on fill, so fill keeps the error, now with nothing on the bucket to offset it. MC17's source carries 0.615 um2 and 5.78 um, the whole diffusion of fill, instead of its own 0.079 um2 and 0.80 um. The shared diffusion of M14, MC17 and M13 keeps that whole area small (quad-fill-bar.md). The table gives the mean step of the quad bench.

| Netlist | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| Schematic pixel | 22.11 | 21.64 | 23.30 |
| Extracted, as signoff writes it | 19.60 | 17.75 | 21.29 |
| MC17's source junction set to its drain's | 21.83 | 20.32 | 22.96 |

quad_step_match is unaffected, because all four pixels carry the same error. A bench that simulates the extracted quads inherits it and understates the drawn step by 10% at tt and 13% at ss_cold. To judge the drawing against the schematic, you set MC17's source area and perimeter to those of its drain in a copy of the extracted netlist, as in the last line of the table. The error leaves fill only when no device with both diffusions on fill remains, as C16 shows for the bucket.
