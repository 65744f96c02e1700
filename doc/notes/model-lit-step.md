# Lit column's step above the single photon's

## Failure

At ff_hot the model's step in the check, where all eight pixels count in eight windows, is 2 to 4% below the transistors' at codes 16 and 24, against about 2% or less at tt and ss_cold.

## Cause

The fit takes the step from one pixel counting alone, as a pixel counts in operation, and the check lights the whole column, as the trim does. With probes of one pixel's store and of vwl in each window of the check at ff_hot, every step of the lit column lay above the single-photon line at the same vwl by a fixed ratio: 1.010 at code 8, 1.026 at code 16 and 1.039 at code 24, the same in all eight windows while vwl rose by about 10 mV. The lift of vwl and the drift with count therefore do not cause it, and what is left is a difference between eight buckets emptying at once and one, which grows as vwl falls.

## Fix

None in the model, which keeps the single pixel's step for the readout. The difference stands in the model_agreement figure at ff_hot, within its 5% limit. A model of the lit column's excess would need a term in the number of pixels that count in one window.
