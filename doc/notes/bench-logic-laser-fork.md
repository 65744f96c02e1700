# Laser photons forked in a loop

## Failure

In the first run of the logic bench every trim trial decided 1 and the trim ended on code 31, with a mean step of 26.59 mV, where the model's nearest code was 18 (19.90 mV). The trim pixel's count stayed at 0 through every trial, although each trial counted its eight exposed windows. The readout frames that followed read about a third too many counts, as code 31's step predicts.

## Cause

The laser forked one `fire(i, ...)` per pixel inside a `for` loop, with `join_none`. Icarus 13 evaluates the arguments of a forked task call when the new process first runs, which is only after the loop has finished, so every process got the index's value after the loop (8, past the last pixel). Copying the index into an automatic variable declared in the loop body gave the same failure, because Icarus keeps one copy of that variable for all iterations and every process read the last one. A three-iteration test case printed 3, 3, 3 for the direct index and 2, 2, 2 for the copy.

## Fix

One forked process fires every pixel of a mask (`fire('1, WINDOW / 2.0)` in `rtl/tb/logic_bench.sv`), and the random readout photons pass a one-hot mask the same way. The trim then ended on code 19 (20.41 mV), one of the two codes the bench accepts, and the bench gave failures = 0.
