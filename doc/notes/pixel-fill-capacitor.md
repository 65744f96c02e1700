# Fill capacitor and the transient's speed

## Failure

With C17, the capacitor that holds fill above the cut-off through the window's edge, as a 1 x 1 um MIM capacitor, the first 3 us of the column bench took 296 s against 35 s. A MOS capacitor with its gate on fill and its source, drain and body on vss took 584 s.

## Cause

Not found. Both slow forms leave fill without a junction of its own, and fill floats for most of every period between three devices that are off. Fill without any capacitor is fast but loses the dark hold: the window edge kicks it within 0.24 V of the cut-off, and a dark store at ff_hot fell 2.1 mV in 100 us.

## Fix

MC17 is a MOS capacitor with its channel on fill and its gate on vrst (0.42/0.5 um), which runs at the speed of the MOS bucket. Its junction carries the extraction error of doc/notes/quad-mos-capacitor-junctions.md, which the bucket, a MIM capacitor, no longer does.
