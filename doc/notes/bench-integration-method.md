# Step depends on the integration method

## Failure

The mismatch bench at code 19 (tt, no mismatch) gave a step of 21.80 mV with Gear integration at ngspice's default reltol of 1e-3, 19.72 mV at 1e-4 and 18.82 mV at 1e-5. A step of 16% too much would put the trim one to five codes off and make every absolute step figure wrong.

## Cause

The count is the charge that M5 passes during a node2 pulse of about 0.3 ns, and M5's current depends steeply on node2. Gear's truncation error allows a coarse time step across the pulse at reltol 1e-3. vwl itself agreed within 0.3 mV in every run, so the error lies in the pulse, not in the window line.

## Fix

Every transient bench runs trapezoidal integration with trtol=1, which tightens only the truncation error. It gives 18.95 mV in 61 s, against 18.92 mV from trapezoidal at reltol 1e-4 in 96 s and 18.82 mV from Gear at 1e-5 in 229 s. The run of the same 12 us with Gear at 1e-3 took 57 s. Device bypass was tried too. It took 47 s but gave 19.79 mV, so it is not used.

## The third pixel

The third pixel's count is a settled charge packet rather than a current integrated over a short pulse, so the time step no longer sets it. The mismatch bench at code 16 (tt, no mismatch, schematic quads) gave 21.370 mV with trapezoidal integration at reltol 1e-4 and trtol=1 in 155 s, 21.426 mV at the default reltol and trtol=1 in 79 s, and 21.334 mV at the default reltol and trtol in 47 s. The benches of the column now run trapezoidal integration at ngspice's defaults, within 0.2% of the tight run and 1.7 times faster than trtol=1.
