# Trim lift of the window level

## Failure

A trim trial counts eight windows with every pixel lit, and a pixel counts alone in operation. Trimmed at slow transistors, 1.9 V and 0 C with high R and C, a crossing of the supply and temperature range, a lone pixel stepped high, above 21 mV, at the code that the controller found.

## Cause

Every lit pixel's bucket empties into the one window line, and the level buffer sinks that charge with the transconductance of its output mirror. With the 1:3 mirror, vwl rose window by window through a trial, so pixel 0's steps fell from the first window to the eighth. In scratch decks of the whole column (both quads extracted, every other block from its schematic) at ss, 1.9 V and 0 C and code 16, pixel 0 lit with every other pixel in eight windows stepped 18.25 mV on average and its first step was 11% below that of a lone pixel, which stepped 22.49 mV. The trial's 160 mV target then sat on a code whose lone step is too large. At this corner the step moves about 1 mV a code, so the lift is worth about four codes.

## Fix

The level buffer's output mirror is 1:7 instead of 1:3, with the four tail units unchanged, so the follower holds vwl against the window charge with more than twice the transconductance and draws no more from vdd. The same change serves the held code (`doc/notes/pixel-held-code.md`). In the same scratch decks with the kept design, pixel 0 lit with every other pixel in eight windows against a lone pixel is 19.48 against 19.79 mV at code 8 (-1.6%) and 21.69 against 21.93 mV at code 12 at ss, 1.9 V and 0 C, and -2.1% at tt.

## Status

`make held-code` runs the trim at ss, 1.9 V and 0 C in the column with the controller, and then a lone pixel at the code found (the trim_crossing_step row of `benches/held_code.toml`, 19 to 21 mV).
