# Gate profile fit stopped short

## Failure

The fit's test case, a synthetic profile with a 0.08 ns opening edge and a 0.03 ns closing edge, came back with 0.068 and 0.054 ns, and the exact profile, with no drift or lift, with 0.059 and 0.068 ns.

## Cause

The fit ran in seconds, so the edges' widths were near 1e-11. The solver's default tolerances and step sizes are set for numbers near one, and it stopped at the first point where the cost no longer fell by a relative 1e-8.

## Fix

`measure/model_fit.py` fits the profile in units of the window's length, with tight tolerances, and converts back. The exact profile then returns its four edge figures within 0.1%, and the test cases within 1% (known, swapped and doubled).
