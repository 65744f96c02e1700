# Scatter of single steps in the bucket pixel

## Failure

The first fit of the bucket pixel took the step against vwl from one photon at each of the codes 4, 12, 20 and 28. At ff_hot, with a 1 x 1 um MIM capacitor on the fill node, the staircase of the same run gave 18.30, 18.31, 17.92, 18.09 and 18.24 mV in consecutive windows at one code, and four windows of one pixel at code 20 gave 20.46, 19.94, 20.14 and 20.42 mV. A single photon can therefore move the fitted line by a percent or two.

## Cause

While the window is open, M14 isolates the fill node, which keeps the level it has when the line falls. The line rings for about half a nanosecond after its fall (0.10 to 0.19 V about a settled 0.145 V at ff_hot), so fill kept 0.706 V in one window and 0.720 V in the next, and the refill shares that difference with the bucket. An RC line without inductance cannot ring, so the ringing is the trapezoidal rule's on a stiff node, and its phase at the moment M14 turns off changes from window to window.

## Fix

The fit counts one pixel in four windows at each fit code and fits the line through all 16 steps, which costs 12 clock periods. The bench keeps the integration method of the other benches (`doc/notes/bench-integration-method.md`). With a MOS capacitor on the fill node in place of the MIM capacitor, the four windows agreed within 0.3% at every corner.
