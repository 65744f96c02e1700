# Preset falling with the window's opening

## Failure

With the clock high for the first 25 ns of each period, the preset fell in the same instant as the window opened. The gate bench's full step, a photon in a 10 ns window that opened while the preset was still high, came out 8% below a mid-window photon in the normal window (18.7 against 20.2 mV at tt, schematic quads), and the step moved by 2.5% when the preset's kit buffer was replaced by a gate of another delay.

## Cause

While the preset is on, fill sits at vq. Whether M15 lets go of fill before or after M14 isolates the bucket decides how much of M15's gate charge lands on fill, and fill's level before the window enters the charge that the refill takes from the store.

## Fix

The clock is high for 22.5 ns, so the preset falls 2.5 ns before the window opens, and the gate bench's full-step window (3.5 ns) opens after it too. A mid-window photon then gives 100.0%, 99.4% and 99.8% of a full step at tt, ss_cold and ff_hot. The datasheet has the window open at least 2 ns after the clock's fall.
