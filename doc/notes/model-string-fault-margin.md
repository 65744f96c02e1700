# Planted string fault below the model row's limit

## Failure

The planted fault string_pins_swapped (the trim string's code2 and code1 pins swapped) is meant to fail the model_agreement row. With the bucket pixel the model bench gave 4.86% at tt, 4.84% at ss_cold and 5.49% at ff_hot with the fault, against 1.82%, 1.29% and 3.52% without it, so the row missed the fault at tt and ss_cold. The figure at tt was the same with the patch applied to a copy of the tree and with the bench's code1 and code2 lines crossed.

## Cause

The fault moves the fit codes 4, 12, 20 and 28 two codes down, so the fitted level against code sits two codes off at the check codes 8, 16 and 24. The bucket pixel's step moves 0.06 mV for each millivolt of vwl, about 0.3 mV or 1.5% a code, where the first pixel's moved about 5% a code. Two codes therefore move the model's step by 3 to 5%, and only a model error of the same sign carries the figure past 5%.

## Fix

None in the model or its fit, which would have to be made worse to catch the fault. A planted string fault must move the step by more than the row's 5%. Swapping the code3 and code2 pins moves the fit codes 4 and 20 four codes up and the check codes 8 and 24 four codes down, and the same bench gave 19.35%, 17.28% and 9.34% at tt, ss_cold and ff_hot, so that swap is to replace the code2 and code1 swap.
