# Supply current after the pixel rework

## Failure

With the reworked pixel and the select keeper, the operation bench at tt drew 12.02 uA (9.04 uA analog, 2.98 uA controller) against the specification's 12 uA.

## Cause

The rework lowered vwl at the trimmed code from 0.188 V to 0.150 V, so the window line swings further, and M5's wider source adds to the line. The window driver's gates are the larger part of the switching current. Its output NMOS, 32 um of LVT, was sized to hold the line within 1.3 mV with eight pixels counting.

## Fix

The output NMOS is 24 um (six fingers). The operation bench at tt then draws 11.43 uA (8.45 uA analog, 2.98 uA controller) with no count error, and the trim still lands on codes 17, 23 and 9 at tt, ss_cold and ff_hot with 20.24, 20.49 and 20.42 mV after trim. The window line falls in 35 to 42 ps and rises in 57 to 82 ps. With eight pixels counting in one window the line now rises 7.9 to 10.7 mV inside the window (a scratch copy of the mismatch bench without mismatch), against 4.8 to 5.5 mV that a single-pixel review deck gave with 32 um. The 1.0 ns stretch row drops to 93.1% at ss_cold (97.0% with 32 um).
