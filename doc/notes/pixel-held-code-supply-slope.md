# Held code against supply at ff, 0 C

## Failure

At fast transistors and 0 C the held code's step falls with the supply faster than before the level buffer's 1:7 mirror and vtransfer of 0.45 V. A lone pixel reset with select and counted right after its deselection, at the code that the controller trims at ff, 27 C, 1.8 V (code 19), steps 21.92 mV at 1.7 V and 19.38 mV at 1.9 V, a fall of 2.54 mV. The same bench on the earlier design (1:3 mirror, vtransfer 0.5 V, code 20) fell 1.70 mV, from 22.23 to 20.53 mV. The held_code_right_after row (19.38 mV at ff, 1.9 V, 0 C) holds.

## Cause

Scratch decks of the whole column at ff, 0 C, code 18, with one part at a time held by an ideal source as a probe, gave these falls from 1.7 to 1.9 V:

| Part held fixed | Fall, mV |
|---|---|
| nothing | 2.47 |
| vwl | 2.22 |
| the window driver's supply | 1.27 |
| the pixels' supply | 1.39 |
| M9's gate at 1.8 V | 1.36 |
| vwl at 0.14 V instead of 0.075 V | 0.83 |

M5's channel charge drives the bucket about 150 mV below vwl as node2 falls, below ground at ff, and it makes up about 40% of the step. M9's gate is on vdd, so the end of node2's pulse, and with it M5's share, moves with the supply.

## Attempts

Each was run on the column with both quads extracted, at the code trimmed at 27 C and 1.8 V. Figures are mV at 0 C and 1.7 V, 0 C and 1.9 V, 70 C and 1.7 V and 70 C and 1.9 V, as far as each run went.

| Attempt | Result |
|---|---|
| 1. M9 replaced by a 0.35 by 4 um xhigh poly resistor, drawn | ff code 17: 22.66, 21.52, 20.93, 19.84; tt code 10: 21.19, 19.93, 20.53, 19.20; right after 21.81; trim_range at code 3 20.75 mV at ff, 1.9 V, 70 C, above 20 |
| 2. As 1, 3 um long | ff 20.45, 18.98, 20.14; tt 20.06, 18.96, 20.30; ss 21.98, 19.69; right after 19.25; tt at 0 C and 1.9 V now below 19 mV |
| 3. As 1, 3.5 um long | ff 22.55, 21.35; tt 21.00, 19.67, 20.57; ss 22.17, 19.94, 20.57, 18.87; right after 21.66, above 21 |
| 4. M5 LVT 3/0.5, drawn | ff code 19: 21.22, 20.27, 21.03, 19.59; tt code 12: 21.62, 19.87, 21.17, 19.96; ss code 7: 22.27, 19.49, 21.04, 19.67; right after 20.57; trim_crossing_step 22.22, above 21 where it held |

Scratch trials that were dropped: M9's gate on vrst (steps of 3 to 17 mV, the pulse outlasting the window), M5 of regular threshold (0.35 mV at ss, 0 C, 1.9 V), M14 LVT (fall unchanged) and vtransfer 0.475 V (fall 2.01 mV).

## Status

No attempt kept every row, so the design is unchanged. The held_code_step row stays open in `signoff/pending`.
