# Comparator offset from the cross-coupled PMOS

## Failure

With a 4/1 cross-coupled PMOS pair, the 30-seed offset sigma at tt came out at 1.94 mV, above the 1.9 mV allowed at the comparator inputs.

## Cause

The cross pair (pfet_01v8_lvt) conducts once the input pair's drains are close to the tail, where the input pair has lost most of its gain. A threshold shift on one cross device appeared at the input with a weight of about 0.31, and at 4 um2 its own sigma is 5.4 mV.

## Fix

The cross pair is now 16/1 (sigma 2.7 mV, weight 0.20), the NMOS cross pair 16/0.5 and the input pair 140/1. With these sizes, the weights found by shifting one gate at a time add up to about 1.6 mV, and the 30-seed estimate is 0.82 mV.
