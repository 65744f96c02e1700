# Reference follower against the drawn pixel follower

## Failure

With both quads extracted, the offset bench without mismatch gave a mean offset of 8.33 mV at tt, and 7.1 to 9.6 mV at the crossed corners, against 1.1 mV on schematic pixels. The column bench's trim at tt then landed on code 15 with a step of 19.40 mV after trim, 3% low: the trim compares eight steps with the 160 mV between vrst and vref, and the offset took about 8 mV off that span.

## Cause

The pixel's follower M7 is drawn as two fingers of 2 um, and the extraction gives two W=2 devices. The reference follower's M7 was one finger of 4 um. The kit's models bin by the width of one finger, so the two followers sit in different bins. With the stores at vrst and vref 12 mV apart, col and ref_out were 16.2 mV apart (offset bench at 2 us, tt), so the followers differed by 4.2 mV before any kickback.

## Fix

The reference follower's M7 is W=4 with nf=2, two 2 um fingers like the drawn pixel's. The mean offset without mismatch is then 1.35 mV at tt, 1.17 mV at ss_cold and 1.57 mV at ff_hot (offset bench, `--samples 0`, 2026-12-20).
