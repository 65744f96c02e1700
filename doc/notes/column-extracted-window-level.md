# Window level with both quads extracted

## Failure

On the schematic quads the trim string's code 16 gave vwl 0.133 V at tt and the step reached 20 mV near code 12. With both drawn quads extracted, vwl sat 60 mV higher at every code (0.197 V at code 16), the bucket of 1.6 x 1.6 um gave 16.0 mV at code 16, and at ff_hot even code 28 gave only 16.3 mV. Above about 0.25 V of vwl, M5 no longer empties the bucket within the pulse, so the steps at the top of the string shrank to 4 to 9 mV.

## Cause

The drawn window line carries 31 fF a quad, against 20 fF on the first quad, and M5's 4 um source adds its junction to it. The level buffer sinks the line's charge every period, and its follower error under that load lifts vwl.

## Fix

The bucket grew to 1.9 x 1.9 um, so the step reaches 20 mV at the higher vwl, and the string's top came down from 0.26 to 0.2 V, so that the model's check codes stay where the step is straight in vwl. With both quads extracted the steps at codes 16 and 28 are 19.7 and 25.9 mV at tt, 23.7 and 31.7 mV at ss_cold, and 15.8 and 20.6 mV at ff_hot (mismatch bench without mismatch, with the top at 0.26 V). The window line's rise grew with the same load, to 180 ps at ss_cold, and the supply row is open for the same reason (signoff/pending).
