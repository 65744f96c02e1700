# Comparator benches need tight solver tolerances

## Failure

With ngspice's default tolerances, a nominal comparator with no mismatch gave wrong decisions for input differences up to about 1.7 mV, and a slow input ramp toggled the output many times instead of once.

## Cause

With reltol at 1e-3, each node voltage near 1 V may settle with an error of about 1 mV. The StrongARM resolves differences far below that, so the solver error decided the race instead of the input.

## Fix

Every bench that resolves a sub-millivolt decision must set these options.

```
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
```

With them, every corner gives exactly one output transition over the ramp, within 0.05 mV of zero. A slow ramp with 120 decisions then takes about 35 s on one core.

In the column's offset bench, with both followers, the sinks and the full line loads, these options made one sample take 3.7 minutes. There reltol=1e-4 and vntol=1e-7 give the same offset without mismatch (0.342 mV against 0.341 mV at tt) in 1.6 minutes, so the offset bench uses them.
