# Step spread over corners and trim resolution

## Failure

With M3, M9 and MC10 as regular-threshold devices, the vwl that gives a 20 mV step was 0.10 V at ff_hot, 0.14 V at tt and 0.215 V at ss_cold. Covering that 115 mV within codes 3 to 28 needs an LSB of about 5 mV, and at ss_cold one LSB then moves the step by 8.5%. The node2 pulse was 0.16 ns wide above 0.6 V at ff_hot and 1.1 ns at ss_cold, and at ss_cold it was back at rest only after 2.6 ns.

## Cause

M3 turns on when node3 crosses its threshold, and node3 rises toward vdd minus M9's threshold. Both thresholds move with process, so the delay of M3, and with it the pulse width, changed sevenfold between the corners.

## Fix

M3 (0.84/0.15) and M9 (0.42/1) are LVT devices and MC10 is 1 x 1 um. Node3 now swings higher and M3 turns on at a lower level, so the width changes only about threefold and node2 peaks at 0.90 V at every corner. With the keeper of the node2 note, 20 mV needs vwl of 0.151 V (ss_cold), 0.152 V (tt) and 0.168 V (ff_hot), and the step moves about 1.3% per mV of vwl at tt. The trim string then spanned 80 mV in 2.5 mV steps.

The reworked pixel of the step mismatch note keeps the LVT delay chain, with M9 at 0.84/2 and MC10 as an LVT 1 x 1.5 um capacitor. It lands on codes 18 to 19 (tt), 23 (ss_cold) and 12 (ff_hot) with the string from 0.1 V to 0.2 V in 3.125 mV steps, and one code moves the step by 2.4 to 3.4%.
