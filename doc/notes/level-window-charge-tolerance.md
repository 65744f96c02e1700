# Window charge and ngspice tolerance

## Cause

Every window opening moves about 140 fC from the window line into vwl, and the level buffer removes it again over the next 50 ns. At ngspice's default `reltol` of 1e-3 the integrated charge is wrong by one to two percent, and the error changes from window to window. With windows running at 20 MHz, vwl then settles up to 5 mV below its converged level (the most at ss_cold with vwl near 0.2 V, under 0.5 mV at ff_hot) and wanders by about 1 mV over a few microseconds. That is more than half an LSB of the trim.

## Fix

Set `reltol=1e-4` in every deck that runs windows for more than a few periods, for example through `[spice] options` in `signoff/ingate.toml`. With `reltol=1e-4` the level of vwl agrees within 0.3 mV with runs at `reltol=1e-5` and with runs at a 0.25 ns step limit, and it returns to the same value after a code step and back. Those runs also limited the step to 1 ns, and a run of 36 us took about 80 s instead of 40 s.
