# Held code over supply and temperature

## Failure

A tester trims once, at 27 C and 1.8 V, and the part loads that code at every later power-up, so the step at that code must stay within 19 to 21 mV over 1.7 to 1.9 V and 0 to 70 C. As landed it did not. A lone pixel, reset with select and counting eight photons at mid-window, stepped 21.81 mV at 0 C and 1.7 V and 18.11 mV at 70 C and 1.9 V at tt, at code 14, against 20.25 mV at 27 C and 1.8 V. At ss the code landed low, with vwl near 0.2 V, and the hold bench of the CI run of 0ab6b66 gave 13.67 mV at code 9 and 1.9 V.

## Cause

Each part was measured in scratch decks of the whole column with both quads extracted, in which one block at a time took an ideal source or a fixed supply as a probe (tt, code 14, 0 C, the change from 1.7 to 1.9 V):

| Part held fixed | Step change, 1.7 to 1.9 V |
|---|---|
| nothing, as landed | -2.35 mV |
| vwl, an ideal source | -1.46 mV |
| vwl and the window driver's supply | -0.69 mV |
| vwl, the window driver's and the pixels' supply | +0.18 mV |

- The level buffer sinks the window line's charge, about 3.8 uA at 20 MHz, which grows 0.52 uA from 1.7 to 1.9 V. With its 1:3 mirror the follower's transconductance was about 40 uS, so vwl rose 13.6 mV.
- The window line's closing edge couples into the bucket through M14, and its opening edge kicks node2 down through M11, both in proportion to vdd - vwl (about -0.7 and -0.3 mV for 0.2 V, with vwl held).
- M9's gate is on vdd, so node2's pulse ends about 0.15 ns sooner at 1.9 V. At ss, with vwl near 0.2 V, M5 then no longer empties the bucket before the pulse ends.
- The refill ends on a subthreshold tail, so the cut-off lies below vtransfer by about 1.6 nVt, which moves about -0.25 mV/K. Other terms move the other way, and the step falls 4 to 6% from 0 to 70 C.

## Attempts

Each attempt was run on scratch decks of the whole column (both quads extracted, every other block from its schematic, the project's SPAD and rig), with the code for 20 mV at 27 C and 1.8 V interpolated from codes 8 and 24, and the lone pixel's mean of eight steps at that code and the four crossings. The figures are mV, at 27 C and 1.8 V, then 0 C and 1.7 V, 0 C and 1.9 V, 70 C and 1.7 V, 70 C and 1.9 V.

| Attempt | tt | ss | ff |
|---|---|---|---|
| 1. Level buffer mirror 1:7, string 0.28 to 0.09 V | code 12: 20.17, 20.98, 19.35, 20.28, 18.92 | code 9: 19.98, 22.09, 15.01, 20.65, 18.91 | code 18: 19.79, 20.96, 19.63, 20.74, 18.92 |
| 2. As 1, vtransfer 0.45 V, string 0.2 to 0.01 V (kept) | code 13: 20.42, 21.49, 20.01, 20.61, 19.19 | code 8: 20.22, 22.22, 19.79, 20.41, 18.86 | code 19: 20.34, 21.23, 18.71, 20.29, 18.73 |
| 3. As 2, keeper M11 0.42 um wide | code 13: 20.80, 21.86, 20.09, 20.90, 19.59 | not run | not run |

Attempt 1 cut the rise of vwl from 1.7 to 1.9 V to 6.4 mV, but at ss, 0 C and 1.9 V M5 still left the bucket 80 mV high. Attempt 2 lowers the cut-off by 50 mV, so every corner trims to a vwl about 75 mV lower and M5 empties the bucket with margin. Attempt 3 narrowed the keeper whose gate swing kicks node2, and the supply change grew. Two further trials were dropped: M9's gate on vrst made node2's pulse outlast the window (steps of 6 to 18 mV at M9 widths of 0.84 to 9 um), and a 1:15 mirror of shorter devices held vwl no better while the pixel's own terms stayed.

With vwl held by an ideal source at attempt 2, tt still moves -1.12 mV from 1.7 to 1.9 V at 0 C, and with M14's and M11's gate swings also held, -0.1 mV. The rest of the spread lies in the pixel's couplings to the window line and in the refill's subthreshold end, which this change does not touch.

## Status

The held_code_step row of `benches/held_code.toml` (`make held-code`) trims with the controller at 27 C and 1.8 V and holds the code. On the kept design, `make held-code` on commit 019bed9 gives 21.55 mV at 0 C and 1.7 V at tt (code 12), 22.14 mV at ss (code 7) and 21.64 mV at ff (code 19), and 18.87 mV at 70 C and 1.9 V at ss. The row stays open in `signoff/pending` with these figures, and the datasheet says where the held code leaves 19 to 21 mV.
