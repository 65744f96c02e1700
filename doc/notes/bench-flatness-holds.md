# Flatness bench slow in its holds

## Failure

The flatness bench ran out of its 40 minutes at tt, with the window line parked through 2.4 ms of holds.

## Cause

The windows came from a 50 ns pulse source gated by a behavioural source. A pulse source sets a breakpoint at each of its edges whether or not its output is used, so ngspice took steps of at most 50 ns through every hold, about 200,000 time points.

## Fix

The parked window train is a PWL source written by `scripts/flatness_windows.py` into `benches/parts/flatness_windows.spice`, with windows only in the 10.1 us before each photon. With park=0 the bench uses the pulse source as before, and its period grows to 1 s when park=1, so it sets no breakpoints.
