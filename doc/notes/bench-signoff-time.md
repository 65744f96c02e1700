# Sign-off time

## Failure

The sign-off cost about 500 CPU-minutes. On a 2-core machine it could not finish within CI's 120 minutes, and on 8 cores, with other runs beside it, the column, flatness and operation benches ran out of their own time limits. The column bench simulated 286 us of the whole column at about 2 CPU-minutes for each 10 us.

## Cause

Every 50 ns window period costs about 80 time points of the whole column, and the benches ran their windows for almost all of their simulated time. The trim alone was 95 us of windows, because each of its seven settles took 200 clocks and each compare stopped the windows for 40 clocks. The short benches started their photons after 12 us of windows, the flatness bench restarted its windows for 10 us before each of its 24 photons, and the offset bench ramped through 30 mV in 0.25 mV decisions.

## Fix

| Bench | Change | Simulated time, old / new | CPU at tt, old / new |
|---|---|---|---|
| column | settles sized to the code step, windows only in the trim and 8.5 us before the burst, laser pulses only in exposed windows | 286 us, all with windows / 232 us, 51 us with windows | 31 min / 7.5 to 14 min |
| operation | same trim, windows shut in the first readout frame | 295 us, all with windows / 214 us, 140 us with windows | 29 min / 13 to 20 min |
| flatness | 24 counts spread over eight pixels, three holds | 2750 us, 240 us with windows / 439 us, 34 us with windows | 40 min / 3.7 to 4.1 min |
| gate | photons after 8.5 us of windows | 12.45 us / 9 us | not recorded / 0.9 to 1.3 min |
| mismatch, a sample | photons after 8.5 us of windows | 12.1 us / 8.6 us | not recorded / 0.7 to 1.05 min |
| offset, a sample | 24 mV ramp at 1 mV a decision | 32 us / 8 us | not recorded / 0.5 min |

The old CPU times are those recorded for the landed benches. The new ones are from `signoff sim signoff/ingate.toml BENCH --corner tt` on this machine, the lower figure with few runs beside it and the higher one with the machine full. The CI run's own figures are in the README. The trim now takes 838 clocks (41.9 us): the settles are 152, 112, 88, 72 and 64 clocks for bits 4 to 0, because vwl settles with a time constant near 1.3 us and each later bit moves the code by half as much, and the compare keeps the windows running. The short benches check that vwl has settled (a row each, at most 0.25 mV over the microsecond before the photons).

With the landed pixel the trim still landed on code 20 at tt with a step of 20.32 mV after trim (20.35 mV with uniform 144-clock settles and 20.17 mV in the landed run).

## Offset bench after the quads were drawn

With both quads extracted the clean-clone CI run of commit 6e01c78 cost 158.4 CPU-minutes against the budget of 160. The offset bench's ramp now starts after 1 us instead of 2 us, because every level it needs is already at its operating point at the start, so each sample simulates 7 us instead of 8 us. The first six samples at tt give the same offsets before and after (0.333, 0.335, -0.663, -0.664, 1.332 and -0.668 mV).

## After the pixel rework and the project's own benches

The clean-clone CI run of commit e4a0188 cost 696.2 CPU-minutes on 8 cores and its ingate sign-off alone ran 8565 s. On a 2-core machine it did not finish within CI's 7200 s. The column bench took 66 to 70 minutes a corner and the operation bench 91 minutes, both over the 30 minutes that a bench run may take.

The cause is the cost of a clock period, not only of a window. With the drawn quads a period of the whole column costs about 120 time points with the windows running, and a period with only the clock and the preset line switching costs about half as much. So the column bench's 3750 readout periods after the trim cost more than the trim's 840 periods of windows. XSPICE also lowers trtol to 1 in the two benches with the co-simulated controller, while every other bench runs at the default of 7.

| Bench | Change | Simulated time, old / new |
|---|---|---|
| column | slots of 100 clocks (the controller's SLOT_CLOCKS, a 40 us frame), trtol 7, windows 6 us before the burst, eight counts in pixel 0 | 232 us / 119.5 us |
| operation | windows after the trim only from 6 us before the scored frame through its first two slots, the supply averaged over the first slot, trtol 7 | 232 us, 140 us with windows / 232 us, 63 us with windows |
| spacing | second photons 50 ns, 10 us and 15 us after the first, store changes over 15 us scaled to 100 us | 108.6 us / 21.1 us |
| flatness | windows for 6 us from power-up and 5 us before each cycle's photon | 449 us, 44 us with windows / 427 us, 21 us with windows |
| mismatch, a sample | vwl started at its settled level at tt, photons after 4 us | 6.1 us / 4.1 us |
| offset, a sample | ramp from 12 mV below vref to 6 mV above (now 10 mV either side, 6 us) | 7 us / 5.5 us |
| hold and nqs, a run | photons after 4 us | 5.06 us / 4.06 us |
| eight and spad_spread | photons after 4.5 us | 6.67 us / 4.67 us |

The fault string_pins_swapped moves to the crossings configuration, where trim_range_code3 catches it in two short runs, in place of the model bench at three corners.

Runs with `signoff sim` at tt, on the loaded 8-core machine, gave these figures against the CI run of e4a0188:

| Row | e4a0188 | new benches |
|---|---|---|
| step_sigma, 30 samples | 3.2758% | 3.2758% |
| offset_sigma, 30 samples | 2.9810 mV | 2.9810 mV |
| mismatch_vwl_settled, worst sample | 0.116 mV | 0.154 mV |
| step_flatness, tt / ss_cold | 0.19 / 0.46% | 0.19 / 0.46% |
| flatness_vwl_settled, tt / ss_cold | 0.000 / 0.000 mV | - / 0.092 mV |
| fixed_code_hold, ss_cold | 7.036% | 7.036% |
| spad_spread, ss_cold | 3.79% | 3.78% |
| eight_against_one, ss_cold | 0.30% | 0.30% |
| photon_spacing / dark_after_lit / dark_hold, tt, with 25 us in place of 15 us | 0.19% / 0.005 / 0.11 mV | 0.20% / 0.004 / 0.11 mV |
| supply_current, tt, with a load in place of the trim and pixels 0 and 1 read | 17.10 uA | 17.06 uA |

Restarting the flatness bench's windows for only 4 us left vwl moving by 0.28 mV at tt, over the row's 0.25 mV, so its restarts take 5 us. Starting the mismatch photons after 3.5 us left one sample at 0.251 mV, so they start after 4 us.

With trtol 7 and the product's 100 us frame the column bench trimmed code 13 at tt and stepped 20.58 mV, against code 12 and 20.50 mV with trtol 1, and it ran 1.6 times as fast. With 40 us frames and trtol 1, pixel 7, whose eight counts came 0.3 us after its reset sample, stepped 20.12 mV at code 12 (19.36 mV a count at its storage node while deselected, against 20.08 mV 7.4 us after the reset sample in the 100 us frame). The burst now puts its eight counts into pixel 0, 35 us after its reset sample, and with trtol 7 the bench trimmed code 12 at tt and stepped 20.22 mV (19.86 mV a count while deselected), read all eight pixels right and took 18 CPU-minutes with few runs beside it. So the 40 us frame reads the step after trim about 1.4% lower at tt than the 100 us frame did. The operation bench keeps the 100 us frame.

The clean-clone CI run of commit 396c8d6, with these benches and an operation bench that loaded code 12 and read pixels 0 and 1, took 3747 s and 306.3 CPU-minutes on 8 cores. That bench did not match the function_tt row, which reads a frame from power-up and trim, so the operation bench trims again and reads all eight pixels (commit 05d86f4). The CI run of 05d86f4 took 4332 s and 325.2 CPU-minutes on 8 cores, still over the budget of 200, with these shares of the spec check's 291 run-minutes:

| Bench | Run-minutes |
|---|---|
| column, three corners | 83.5 |
| mismatch, 30 samples | 38.6 |
| operation | 37.1 |
| hold, three corners | 22.9 |
| flatness, three corners | 22.7 |
| model, three corners | 22.4 |
| offset, 30 samples | 21.7 |

The faults added 15 run-minutes, 12.2 of them for string_high_pins_swapped on the model bench. The operation bench took about 40 minutes and each column corner 27 to 28 minutes with eight runs at once, against the 30 minutes that a bench run may take. The column bench's trim (840 clocks of windows) and its 40 us frames, and the operation bench's trim and 100 us frames, are the next to cut.

## Offset ramp after the offset was nulled

The reference line's 43 fF moved the comparator's mean offset from -3.7 mV to near 0 mV, and the ramp from 12 mV below vref to 6 mV above no longer reached every sample: in the clean-clone CI run of 80b9977, sample 24 at tt did not flip within it and the offset_sigma row failed. The ramp now runs from 10 mV below vref to 10 mV above, 6 us a sample, and `signoff sim signoff/ingate.toml offset --corner tt` gives every sample, from -4.94 to +6.06 mV (mean +0.15 mV, sigma 2.95 mV).

