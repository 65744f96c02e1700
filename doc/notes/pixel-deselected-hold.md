# Read offset after a deselected hold

## Failure

In the column bench a pixel that counts once reads 0.87 to 0.94 of a count when it is read soon after its photon, while pixel 7, read 90 us after its photons, reads its eight counts within 0.5%. Every read is still right, because the reads are rounded at half a count.

## What was measured

A short deck at code 20 with the landed pixel (schematic, tt) reset a pixel with select on, deselected it and read it again about 100 us later with no photon. The read came out 2.8 mV of column higher than the read taken right after the reset, about 0.16 of a count. While deselected, the store rises by about 0.3 V within tens of microseconds, because the floating follower node charges up through M7 and lifts the store through M7's gate capacitance. A pixel that stays selected, or that is never selected, shows no such drift over 90 us, and stopping the windows moves nothing.

## Cause

Not found yet. The store's charge should be the same at both reads, since every device on it is off. Junction leakage, gmin and the native reset switch would all move the read the other way.

## Fix

None yet. The function rows have margin to the half-count threshold, and the real-number model's drift term is the place to carry it.
