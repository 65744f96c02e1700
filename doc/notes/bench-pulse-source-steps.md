# Pulse sources that drop pulses

## Failure

The reworked flatness bench left vwl 23 mV below its settled level after 7.5 us of windows, and its steps came out near 26 mV instead of 20 mV. The windows came from pulse sources, and the bench ran with a largest time step of 1 us for its holds.

## Cause

A pulse source sets the breakpoints of its next edges only when the simulator reaches its current period. With steps of up to 1 us the simulator jumps whole periods, and those windows never happen. A bare pulse source into a resistor, run for 12 us with a largest step of 1 us, gave its 31st rising edge at 1.825 us instead of 1.525 us. With a largest step of 5 ns, or with the same windows written as a PWL, every edge was there.

## Fix

The flatness bench takes its windows and photons from PWL sources written by `scripts/flatness_sources.py` into `benches/parts/flatness_sources.spice`, and keeps its 1 us steps for the holds. Every other bench that runs windows from a pulse source keeps a largest step of 5 ns.
