# Count lift of the bucket pixel

## Failure

With the bucket pixel, the lift of vwl fitted from the staircase (one count a window, as before) came out 0.243, 0.204 and 0.216 mV a count at tt, ss_cold and ff_hot. At tt the model's step in the check ran 3.3% below the transistors' at code 16, and the model lifted vwl by 1.9 mV in each window of eight counts.

## Cause

A lone count lifts vwl, read 20 ns into the next period, by about 0.23 mV at tt: the staircase rises 0.137 mV in its first clock against a settling trend of -0.095 mV a clock. A window in which seven pixels count at once lifts it by 1.24 mV, 0.18 mV a count. The level buffer does not add the counts of one window linearly, and the trim, like the check, lights the whole column at once.

## Fix

The fit lights pixels 0 to 6 together in two windows and takes the lift from the level's jump over a straight trend read in the two periods before. It gives 0.182, 0.188 and 0.168 mV a count. Run on the same transistor run as above, the model with the lift of the lit windows was 2.8% low at code 16 instead of 3.3%. The readout, with about one count in 20 windows, sees the lift of a lone count, but there the lift moves the step by under 0.1%.
