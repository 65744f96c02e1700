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
